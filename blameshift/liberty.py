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
    # Setup and hold tables that our own checks found wrong stay out until they pass
    withheld = manifest.get("settings", {}).get("constraint", {}).get("left_out")
    for entry in manifest["cells"]:
        cell = entry["cell"]
        tables, unmet = constraint_tables(constraints, cell, rule_name, guard_path)
        if withheld:
            tables = None
            left_out.append(f"{cell} setup and hold: {withheld}")
        elif unmet:
            left_out += [f"{cell} setup/hold: {row['edge']} D at clock {row['clock_slew_ns']} ns, setup edge "
                         f"{row['lead_slew_ns']} ns, hold edge {row['trail_slew_ns']} ns: {row['note']}" for row in unmet]
        text = cell_library(kit, corner, cell, manifest, tables, [row for row in arc_rows if row["cell"] == cell], command,
                            left_out)
        path = out / f"{cell}.lib"
        path.write_text(text)
        written.append(path)
    return written, left_out


def _arc(rows, table):
    return [row for row in rows if row["table"] == table]


# The timing types of an asynchronous reset against the clock
RESET_TABLES = ("recovery_rising", "removal_rising")


def manifest_grid(manifest, section, key):
    """A slew index of the run's settings, in ns rounded as the tables are compared."""
    values = manifest.get("settings", {}).get(section, {}).get(key)
    if not values:
        raise LibertyError(f"run {manifest.get('name')} names no [{section}] {key} in its settings")
    return [round(float(value), 9) for value in values]


def cell_library(kit, corner, cell, manifest, constraints, rows, command, left_out=None):
    """The Liberty text of one cell; a reset table with an unmet point is left out and named in left_out."""
    left_out = [] if left_out is None else left_out
    guard_path = manifest.get("settings", {}).get("constraint", {}).get("guard")
    rule_name = rule.of_run(manifest, f"run {manifest['name']}")
    roles = kit.roles(cell)
    vdd = corner.vdd
    name = f"blameshift_{kit.name}_{corner.liberty_name}_{cell}"
    delay_rows = [row for row in _arc(rows, "cell_rise") if row["pin"] == roles.output and row["related_pin"] == roles.clock]
    if not delay_rows:
        raise LibertyError(f"arcs.csv has no clock-to-Q rows for {cell}")
    slews = sorted({float(row["index_1"]) for row in delay_rows})
    loads = sorted({float(row["index_2"]) for row in delay_rows})

    def grid(table, pin, related=None, index=None):
        """A table of pin against related (the clock by default), over index (the clock-to-Q grid by default)."""
        related = related or roles.clock
        found = {(round(float(row["index_1"]), 9), round(float(row["index_2"]), 9)): float(row["value"])
                 for row in _arc(rows, table) if row["pin"] == pin and row["related_pin"] == related}
        first, second = index or (slews, loads)
        missing = [(s, l) for s in first for l in second if (round(s, 9), round(l, 9)) not in found]
        if missing:
            raise LibertyError(f"arcs.csv lacks {table} of {cell} pin {pin} from {related} at {missing[:3]}")
        return [[found[round(s, 9), round(l, 9)] for l in second] for s in first]

    reset = roles.ties[0][0] if roles.ties else None
    if reset:
        clear_rows = [row for row in rows if row["related_pin"] == reset and row["table"] in ("cell_fall", "cell_rise")]
        if not clear_rows:
            raise LibertyError(f"arcs.csv has no clear or preset rows of {cell}")
        reset_index = (sorted({float(row["index_1"]) for row in clear_rows}), sorted({float(row["index_2"]) for row in clear_rows}))
        # A recovery, removal or reset pulse point over its bound has no row in arcs.csv, and its whole
        # table is left out (the run lists the point as unmet).
        own = bool(manifest.get("settings", {}).get("reset"))
        timing_index = (manifest_grid(manifest, "reset" if own else "constraint", "clock_slews_ns"),
                        manifest_grid(manifest, "reset" if own else "constraint", "reset_slews_ns" if own else "data_slews_ns"))
        timed = {}
        for kind in RESET_TABLES:
            found = {(round(float(row["index_1"]), 9), round(float(row["index_2"]), 9)) for row in rows if row["table"] == kind}
            missing = [(c, r) for c in timing_index[0] for r in timing_index[1] if (c, r) not in found]
            if missing:
                left_out.append(f"{cell} {kind}: {len(missing)} of {len(timing_index[0]) * len(timing_index[1])} points "
                                f"unmet, the first at {missing[0][0]:g}/{missing[0][1]:g} ns")
            else:
                timed[kind] = True
        reset_guard_path = manifest.get("settings", {}).get("reset", {}).get("guard")
        reset_guards = (guard.read(reset_guard_path, *timing_index, guard.RESET_ENTRIES, guard.RESET_EDGES)
                        if reset_guard_path else None)

        def reset_table(timing_type):
            """A recovery or removal table, each entry raised by its interpolation guard where there is one."""
            values = grid(timing_type, reset, roles.clock, timing_index)
            if not reset_guards:
                return values
            extra = reset_guards["reset", timing_type.split("_")[0]]
            return [[value + more / 1000 for value, more in zip(row, added)] for row, added in zip(values, extra)]

        reset_widths = sorted((round(float(row["index_1"]), 9), float(row["value"])) for row in rows
                              if row["table"] == "min_pulse_width_low" and row["pin"] == reset)
        width_slews = manifest_grid(manifest, "pulse", "clock_slews_ns")
        if [slew for slew, _ in reset_widths] != width_slews:
            left_out.append(f"{cell} min_pulse_width of {reset}: {len(width_slews) - len(reset_widths)} of "
                            f"{len(width_slews)} slews unmet")
            reset_widths = []

    def capacitance(pin):
        found = {row["table"]: float(row["value"]) for row in rows if row["pin"] == pin and row["table"].endswith("capacitance")}
        if set(found) != {"rise_capacitance", "fall_capacitance"}:
            raise LibertyError(f"arcs.csv lacks the capacitance of {cell} pin {pin}")
        return found["rise_capacitance"], found["fall_capacitance"]

    def pulse(level):
        found = sorted((float(row["index_1"]), float(row["value"])) for row in _arc(rows, f"min_pulse_width_{level}")
                       if row["pin"] == roles.clock)
        if len(found) < 2:
            raise LibertyError(f"arcs.csv lacks the minimum {level} pulse width of {cell}")
        return [slew for slew, _ in found], [value for _, value in found]

    lines = [
        f"/* Generated by `{command}` from run {manifest['name']}; do not edit. */",
        f"/* {cell} at {corner.liberty_name}: every figure is from this project's own ngspice runs on the netlist "
        f"that signoff extract writes. */",
        *([f"/* Rule {rule_name}: {rule.text(rule_name)}. */",
           f"/* The rule was chosen once, by {rule.OBJECTIVE}, in `make rule-study` (doc/rule_study.md), and is fixed "
           "in the configuration. */"] if constraints else
          [f"/* Setup and hold are not written: "
           f"{manifest.get('settings', {}).get('constraint', {}).get('left_out') or 'a point that sets them is unmet'}. */"]),
        *([f"/* Each setup and hold entry is then raised by its interpolation guard ({guard_path}), the shortfall of "
           "bilinear interpolation that the grid study measured at the middles of the intervals around it. */"]
          if guard_path and constraints else []),
        *([f"/* Each recovery and removal entry is raised by its interpolation guard ({reset_guard_path}), measured "
           "the same way on their own grid. */"] if reset and reset_guard_path else []),
        *(["/* A CI sample of the full library: its tables hold a few of the full grid's slews and carry no "
           "interpolation guard, so it serves to compare fresh builds with, not for timing. */"]
          if manifest.get("settings", {}).get("constraint", {}).get("points") else []),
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
        *[f"  voltage_map ({pin}, {vdd if level == 'vdd' else 0:g});" for pin, level in kit.voltage_maps],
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
    if reset:
        lines += [
            f"  lu_table_template (\"reset_delay_{len(reset_index[0])}x{len(reset_index[1])}\") {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 (\"{_numbers(reset_index[0])}\");",
            f"    index_2 (\"{_numbers(reset_index[1])}\");",
            "  }",
            f"  lu_table_template (\"reset_timing_{len(timing_index[0])}x{len(timing_index[1])}\") {{",
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            f"    index_1 (\"{_numbers(timing_index[0])}\");",
            f"    index_2 (\"{_numbers(timing_index[1])}\");",
            "  }",
        ]
        if reset_widths:
            lines += [
                f"  lu_table_template (\"reset_pulse_{len(reset_widths)}\") {{",
                "    variable_1 : constrained_pin_transition;",
                f"    index_1 (\"{_numbers([slew for slew, _ in reset_widths])}\");",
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
    ]
    for pin, pg_type, bias, connection in kit.pg_pins:
        lines += [f"    pg_pin (\"{pin}\") {{", f"      pg_type : {pg_type};", f"      voltage_name : \"{pin}\";",
                  *([f"      related_bias_pin : \"{bias}\";"] if bias else []),
                  *([f"      physical_connection : {connection};"] if connection else []), "    }"]
    lines += [
        f"    ff (\"{roles.state[0]}\", \"{roles.state[1]}\") {{",
        f"      clocked_on : \"{roles.clock}\";",
        f"      next_state : \"{roles.data}\";",
        *([f"      clear : \"{roles.clear}\";"] if roles.clear else []),
        "    }",
    ]
    clock_rise, clock_fall = capacitance(roles.clock)
    lines += [
        f"    pin (\"{roles.clock}\") {{",
        "      direction : input;",
        "      clock : true;",
        f"      max_transition : {max(high_slews):.6g};",
        f"      related_power_pin : \"{kit.power_pin}\";",
        f"      related_ground_pin : \"{kit.ground_pin}\";",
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
        f"      related_power_pin : \"{kit.power_pin}\";",
        f"      related_ground_pin : \"{kit.ground_pin}\";",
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
    lines.append("    }")
    if reset:
        # The asynchronous reset: recovery and removal against the clock, and its low pulse width
        tie_rise, tie_fall = capacitance(reset)
        lines += [
            f"    pin (\"{reset}\") {{",
            "      direction : input;",
            f"      max_transition : {max(timing_index[1]):.6g};",
            f"      related_power_pin : \"{kit.power_pin}\";",
            f"      related_ground_pin : \"{kit.ground_pin}\";",
            f"      capacitance : {(tie_rise + tie_fall) / 2:.6g};",
            f"      rise_capacitance : {tie_rise:.6g};",
            f"      fall_capacitance : {tie_fall:.6g};",
        ]
        for timing_type in [kind for kind in RESET_TABLES if kind in timed]:
            lines += ["      timing () {", f"        related_pin : \"{roles.clock}\";", f"        timing_type : {timing_type};",
                      *_table(8, "rise_constraint", f"reset_timing_{len(timing_index[0])}x{len(timing_index[1])}",
                              *timing_index, reset_table(timing_type)),
                      "      }"]
        if reset_widths:
            lines += ["      timing () {", f"        related_pin : \"{reset}\";", "        timing_type : min_pulse_width;",
                      *_table(8, "fall_constraint", f"reset_pulse_{len(reset_widths)}", [slew for slew, _ in reset_widths],
                              None, [value for _, value in reset_widths]),
                      "      }"]
        lines.append("    }")
    for pin, inverted in roles.all_outputs():
        lines += [
            f"    pin (\"{pin}\") {{",
            "      direction : output;",
            f"      function : \"{roles.state[1] if inverted else roles.state[0]}\";",
            f"      related_power_pin : \"{kit.power_pin}\";",
            f"      related_ground_pin : \"{kit.ground_pin}\";",
            f"      max_capacitance : {max(loads):.6g};",
            "      timing () {",
            f"        related_pin : \"{roles.clock}\";",
            "        timing_type : rising_edge;",
            "        timing_sense : non_unate;",
        ]
        for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += _table(8, table, f"delay_{len(slews)}x{len(loads)}", slews, loads, grid(table, pin))
        lines.append("      }")
        if reset:
            # The reset clears Q (falling) and presets Q_N (rising).
            timing_type, sense, tables = (("preset", "negative_unate", ("cell_rise", "rise_transition")) if inverted
                                          else ("clear", "positive_unate", ("cell_fall", "fall_transition")))
            lines += ["      timing () {", f"        related_pin : \"{reset}\";", f"        timing_type : {timing_type};",
                      f"        timing_sense : {sense};"]
            for table in tables:
                lines += _table(8, table, f"reset_delay_{len(reset_index[0])}x{len(reset_index[1])}", *reset_index,
                                grid(table, pin, reset, reset_index))
            lines.append("      }")
        lines.append("    }")
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


_GROUP = re.compile(r"(\w+)\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{")


def cell_text(path, cell):
    """A written Liberty file's text and the offset where the cell's group starts."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    text = path.read_text()
    start = text.find(f"cell (\"{cell}\")")
    if start < 0:
        raise LibertyError(f"{path} has no cell {cell}")
    return text, start


def read_constraints(path, cell, templates=None, optional=False):
    """{(timing_type, table): (index_1, index_2, values)} of a cell's setup and hold, read back from a written file.
    templates, a dict, receives each table's template name. With optional a cell with no setup or hold table at
    all gives {}, while one with some of the four still fails."""
    path = Path(path)
    text, start = cell_text(path, cell)
    found = {}
    for match in re.finditer(r"timing\s*\(\s*\)\s*\{(.*?)\n      \}", text[start:], re.S):
        body = match[1]
        kind = re.search(r"timing_type\s*:\s*(\w+)", body)
        if not kind or kind[1] not in ("setup_rising", "hold_rising"):
            continue
        for table in re.finditer(r"(rise_constraint|fall_constraint)\s*\(\"([^\"]*)\"\)\s*\{(.*?)\}", body, re.S):
            index_1, index_2, rows = _parsed(table[3], f"{path}: {kind[1]} {table[1]} of {cell}")
            if index_2 is None:
                raise LibertyError(f"{path}: {kind[1]} {table[1]} of {cell} has no index_2")
            found[kind[1], table[1]] = (index_1, index_2, rows)
            if templates is not None:
                templates[kind[1], table[1]] = table[2]
    if len(found) != 4 and not (optional and not found):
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


def read_pin_tables(path, cell, pin, templates=None):
    """{(related_pin, timing_type, table): (index_1, index_2 or None, rows)} of one pin of a written file.
    templates, a dict, receives each table's template name under the same key."""
    path = Path(path)
    text, start = cell_text(path, cell)
    begin = text.find(f"    pin (\"{pin}\") {{", start)
    if begin < 0:
        raise LibertyError(f"{path}: {cell} has no pin {pin}")
    end = text.find("\n    }", begin)
    found = {}
    for match in re.finditer(r"timing\s*\(\s*\)\s*\{(.*?)\n      \}", text[begin:end], re.S):
        body = match[1]
        related = re.search(r"related_pin\s*:\s*\"([^\"]*)\"", body)
        kind = re.search(r"timing_type\s*:\s*(\w+)", body)
        if not related or not kind:
            raise LibertyError(f"{path}: a timing group of {cell} pin {pin} names no related pin or timing type")
        for table in re.finditer(r"(\w+)\s*\(\"([^\"]*)\"\)\s*\{(.*?)\}", body, re.S):
            found[related[1], kind[1], table[1]] = _parsed(table[3], f"{path}: {kind[1]} {table[1]} of {cell} pin {pin}")
            if templates is not None:
                templates[related[1], kind[1], table[1]] = table[2]
    return found


def _parsed(text, where):
    """(index_1, index_2 or None, rows) of one table's text; a table with one index has one row of values."""
    if "values" not in text:
        raise LibertyError(f"{where} has no values")
    index_1 = _floats(re.search(r"index_1\s*\(\"([^\"]*)\"\)", text))
    second = re.search(r"index_2\s*\(\"([^\"]*)\"\)", text)
    index_2 = _floats(second) if second else None
    rows = [_floats_text(row) for row in re.findall(r"\"([^\"]*)\"", text.split("values", 1)[1])]
    if index_2 is None:
        rows = [value for row in rows for value in row]
        if len(rows) != len(index_1):
            raise LibertyError(f"{where} does not match its index")
    elif len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{where} does not match its index")
    return index_1, index_2, rows


def check_outputs(path, cell, kit, rows):
    """The delay tables of every output read back from a written file against arcs.csv, by transition: a
    table written under the other transition's name (Q_N's fall where its rise belongs) is a problem."""
    roles = kit.roles(cell)
    problems = []
    reset = roles.ties[0][0] if roles.ties else None
    for pin, _ in roles.all_outputs():
        tables = read_pin_tables(path, cell, pin)
        for related, timing_type in [(roles.clock, "rising_edge")] + ([(reset, "clear" if pin == roles.output else "preset")]
                                                                     if reset else []):
            measured = {}
            for row in rows:
                if row["cell"] == cell and row["pin"] == pin and row["related_pin"] == related and row.get("index_2"):
                    measured.setdefault(row["table"], {})[float(row["index_1"]), float(row["index_2"])] = float(row["value"])
            if not measured:
                problems.append(f"arcs.csv has no {pin} tables from {related}")
                continue
            for table, values in sorted(measured.items()):
                written = tables.get((related, timing_type, table))
                if written is None:
                    problems.append(f"{pin} has no {timing_type} {table} from {related}")
                    continue
                index_1, index_2, grid = written
                for (first, second), value in values.items():
                    if first in index_1 and second in index_2:
                        entry = grid[index_1.index(first)][index_2.index(second)]
                        if abs(entry - value) > 1e-5 * max(abs(value), 1e-3):
                            problems.append(f"{pin} {timing_type} {table} at {first:g}/{second:g} is {entry:g} ns, "
                                            f"but arcs.csv measured {value:g} ns")
                            break
    return problems
