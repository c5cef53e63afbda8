"""Monitor readings: threshold, current factor and DIBL of each MOS model a kit's cells use.

One deck per model set sweeps a common gate from 0 to the nominal supply in 1 mV steps,
with every device and geometry at V_DS = 0.1 V and at the nominal supply side by side. The
sizes that the cells' extracted netlists draw are read the same way in a second deck.
ngspice prints the drain currents and Python reads the quantities from them, the way the
acceptance bench of "Which Parameter Bent the Curve" reads its monitor transistor.
PMOS devices are mirrored (source and body on the supply) and read as magnitudes.
"""

import math
from dataclasses import dataclass
from functools import partial

from . import BlameshiftError, __version__, netlist
from .cache import Cache, ngspice_version
from .decks import fill
from .measure import _FATAL
from .modelset import KNOB_PARAMETERS, ModelSet
from .pool import Pool
from .folders import record, write_csv

SWEEP_STEP = 1e-3
LIN_VDS = 0.1
CURRENT_PER_UM = 0.25e-6
DOCUMENT_WIDTH_UM, DOCUMENT_LENGTH_UM = 4.0, 0.3
WIDEST_UM = 4.0


class MonitorError(BlameshiftError):
    pass


@dataclass(frozen=True)
class Probe:
    column: str
    model: str
    polarity: str
    w_um: float
    l_um: float
    vds: float
    card: str


def admitted(modelset, model, w_um, l_um):
    """The bin card that takes W/L, or "" for a model without bins; no bin fails."""
    found = modelset.bins(model)
    if found is None:
        return ""
    for card in found:
        if card.admits(l_um * 1e-6, w_um * 1e-6):
            return card.card
    raise MonitorError(f"{model} has no bin at W/L = {w_um:g}/{l_um:g} um")


def geometries(modelset, model):
    """(W, L, bin) in um: 4/0.3 where a bin takes it, and the widest W up to 4 um at the drawn length."""
    kit, device = modelset.kit, modelset.kit.monitor(model)
    chosen = []
    try:
        chosen.append((DOCUMENT_WIDTH_UM, DOCUMENT_LENGTH_UM, admitted(modelset, model, DOCUMENT_WIDTH_UM, DOCUMENT_LENGTH_UM)))
    except MonitorError:
        pass
    length = device.drawn_length_um
    found = modelset.bins(model)
    if found is None:
        width = WIDEST_UM
    else:
        # A bin's upper width lies outside it, so its widest drawable width is one grid step below.
        widths = [min(WIDEST_UM, card.wmax * 1e6 - kit.grid_um) for card in found
                  if card.admits_length(length * 1e-6) and card.wmin * 1e6 <= WIDEST_UM]
        if not widths:
            raise MonitorError(f"{model} has no bin at the drawn length {length:g} um up to {WIDEST_UM:g} um wide")
        width = round(max(widths) / kit.grid_um) * kit.grid_um
    if (round(width, 6), length) not in [(w_um, l_um) for w_um, l_um, _ in chosen]:
        chosen.append((round(width, 6), length, admitted(modelset, model, width, length)))
    return chosen


def cell_geometries(modelset, netlists):
    """{model: [(W, L, bin)]} of every size at which the netlists draw one of the kit's monitor models."""
    models = [device.model for device in modelset.kit.monitors]
    sizes = {}
    for path in netlists:
        try:
            drawn = netlist.geometries(path, models)
        except netlist.NetlistError as error:
            raise MonitorError(f"{error}; run `make extract`") from None
        if not any(drawn.values()):
            raise MonitorError(f"netlist {path} draws none of {modelset.kit.name}'s models {', '.join(models)}")
        for model, found in drawn.items():
            sizes.setdefault(model, set()).update(found)
    return {model: [(w_um, l_um, admitted(modelset, model, w_um, l_um)) for w_um, l_um in sorted(sizes[model])]
            for model in models if model in sizes}


def probes(modelset, geometry_of=geometries, extra_vds=()):
    """Every sweep of one model set: each model and geometry at 0.1 V and the nominal supply."""
    vdd = modelset.kit.nominal_vdd
    result = []
    for device in modelset.kit.monitors:
        for w_um, l_um, card in geometry_of(modelset, device.model):
            for vds in (LIN_VDS, vdd, *extra_vds):
                result.append(Probe(f"i(vd{len(result)})", device.model, device.polarity, w_um, l_um, vds, card))
    return result


def deck(modelset, chosen, temp, title):
    kit = modelset.kit
    lines = []
    for index, probe in enumerate(chosen):
        device = kit.monitor(probe.model)
        size = f"w={probe.w_um:g}{kit.length_suffix} l={probe.l_um:g}{kit.length_suffix} {device.extra}".rstrip()
        knobs = modelset.instance_sizes(probe.model, probe.w_um, probe.l_um)
        if knobs:
            size += "".join(f" {parameter}={knobs[kind]:.9g}" for kind, parameter in KNOB_PARAMETERS.items()
                            if kind in knobs)
        name = modelset.device(probe.model)
        if probe.polarity == "n":
            lines += [f"vd{index} d{index} 0 {probe.vds:g}", f"x{index} d{index} g 0 0 {name} {size}"]
        else:
            lines += [f"vd{index} vdd d{index} {probe.vds:g}", f"x{index} d{index} gp vdd vdd {name} {size}"]
    return fill("monitor", title=title, models=modelset.text(), temp=temp, vdd=kit.nominal_vdd, devices="\n".join(lines),
                width=24 * (len(chosen) + 3), step=SWEEP_STEP, currents=" ".join(probe.column for probe in chosen))


def table(output, columns, vdd, step=SWEEP_STEP):
    """(V_GS list, {column: I_D magnitudes}) from the table ngspice prints; anything short fails."""
    expected = round(vdd / step) + 1
    header, rows = None, []
    for line in output.splitlines():
        words = line.split()
        if words[:2] == ["Index", "v-sweep"]:
            if header is not None:
                raise MonitorError("ngspice printed the sweep in more than one table")
            header = [word.lower() for word in words[2:]]
            continue
        if header is not None and words and words[0].isdigit():
            rows.append(words)
            continue
        if _FATAL.search(line):
            raise MonitorError(f"ngspice reported: {line.strip()[:160]}")
    if header is None:
        raise MonitorError("ngspice printed no sweep table")
    if header != [column.lower() for column in columns]:
        raise MonitorError(f"the sweep table has columns {header}, not {columns}")
    if len(rows) != expected:
        raise MonitorError(f"the sweep table has {len(rows)} rows, not {expected}")
    sweep, currents = [], {column: [] for column in columns}
    for number, words in enumerate(rows):
        if int(words[0]) != number or len(words) != len(columns) + 2:
            raise MonitorError(f"sweep table row {number} is garbled: {' '.join(words)[:120]}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MonitorError(f"sweep table row {number} is garbled: {' '.join(words)[:120]}") from None
        if abs(values[0] - number * step) > step * 1e-6:
            raise MonitorError(f"sweep table row {number} is at {values[0]} V, not {number * step:g} V")
        sweep.append(values[0])
        for column, value in zip(columns, values[1:]):
            # Current into the drain leaves vd's positive node, so it prints as negative.
            currents[column].append(-value)
    return sweep, currents


def crossing(volts, currents, target):
    """V where the current first rises through target, interpolated linearly inside the sweep."""
    if len(volts) != len(currents) or len(volts) < 2:
        raise MonitorError("a sweep needs matching voltages and currents, two at least")
    if not all(math.isfinite(value) for value in currents):
        raise MonitorError("the sweep holds a current that is not a number")
    if currents[0] >= target:
        raise MonitorError(f"I_D is {currents[0]:.4g} A at the sweep's start ({volts[0]:g} V), already at or past "
                           f"the threshold current {target:.4g} A, so the crossing lies below the sweep")
    for index in range(len(volts) - 1):
        low, high = currents[index], currents[index + 1]
        if low < target <= high:
            if index + 1 == len(volts) - 1 and high == target:
                break
            return volts[index] + (target - low) * (volts[index + 1] - volts[index]) / (high - low)
    raise MonitorError(f"I_D never rises through the threshold current {target:.4g} A inside the sweep "
                       f"({volts[0]:g} to {volts[-1]:g} V; it ends at {currents[-1]:.4g} A)")


def largest_slope(volts, currents):
    """(dI/dV, V at the middle of its step) of the steepest 1 mV step in the sweep."""
    if len(volts) != len(currents) or len(volts) < 2:
        raise MonitorError("a sweep needs matching voltages and currents, two at least")
    best = None
    for index in range(len(volts) - 1):
        step = volts[index + 1] - volts[index]
        if step <= 0:
            raise MonitorError(f"the sweep does not rise at {volts[index]:g} V")
        slope = (currents[index + 1] - currents[index]) / step
        if not math.isfinite(slope):
            raise MonitorError(f"the slope at {volts[index]:g} V is not a number")
        if best is None or slope > best[0]:
            best = (slope, (volts[index] + volts[index + 1]) / 2)
    return best


def dibl(vt_lin, vt_sat, vdd):
    """mV/V from the two thresholds as printed (1 uV), so it can be redone from them by hand."""
    return 1e3 * (round(vt_lin, 6) - round(vt_sat, 6)) / (vdd - LIN_VDS)


def current_at(volts, currents, at):
    for index in range(len(volts) - 1):
        if volts[index] <= at <= volts[index + 1]:
            share = (at - volts[index]) / (volts[index + 1] - volts[index])
            return currents[index] + share * (currents[index + 1] - currents[index])
    raise MonitorError(f"{at:g} V lies outside the sweep")


def readings(modelset, chosen, sweep, currents, temp, extra_vds=()):
    """One row a model and geometry."""
    kit, vdd = modelset.kit, modelset.kit.nominal_vdd
    rows, groups = [], {}
    for probe in chosen:
        groups.setdefault((probe.model, probe.w_um, probe.l_um), {})[probe.vds] = probe
    for (model, w_um, l_um), by_vds in groups.items():
        linear, saturated = by_vds[LIN_VDS], by_vds[vdd]
        target = CURRENT_PER_UM * w_um
        where = f"{model} {w_um:g}/{l_um:g} um"
        try:
            vt_lin = crossing(sweep, currents[linear.column], target)
            vt_sat = crossing(sweep, currents[saturated.column], target)
            factor, factor_at = largest_slope(sweep, currents[linear.column])
        except MonitorError as error:
            raise MonitorError(f"{where}: {error}") from None
        row = {"kit": kit.name, "corner": modelset.corner.name, "temp_c": temp,
               "candidate": modelset.candidate.name if modelset.candidate else "",
               "model": model, "polarity": linear.polarity, "w_um": w_um, "l_um": l_um, "bin": linear.card,
               "target_ua": target * 1e6, "vt_lin_v": f"{vt_lin:.6f}", "vt_sat_v": f"{vt_sat:.6f}",
               "dibl_mv_per_v": f"{dibl(vt_lin, vt_sat, vdd):.3f}", "current_factor_us": f"{factor * 1e6:.3f}",
               "factor_at_v": f"{factor_at:.4f}"}
        for vds in extra_vds:
            row[f"id_at_{vds:g}_ua"] = f"{current_at(sweep, currents[by_vds[vds].column], vds) * 1e6:.3f}"
        rows.append(row)
    return rows


def _parse(modelset, chosen, temp, extra_vds, output):
    sweep, currents = table(output, [probe.column for probe in chosen], modelset.kit.nominal_vdd)
    return readings(modelset, chosen, sweep, currents, temp, extra_vds)


COLUMNS = ["kit", "corner", "temp_c", "candidate", "model", "polarity", "w_um", "l_um", "bin", "target_ua",
           "vt_lin_v", "vt_sat_v", "dibl_mv_per_v", "current_factor_us", "factor_at_v", "geometry"]


def read(pool, modelsets, temp=None, geometry_of=geometries, extra_vds=(), netlists=()):
    """Rows of every model set's readings, run side by side: the monitor geometries, then every
    size that the netlists draw, each row marked monitor, cell or both in its geometry column."""
    jobs, plans = [], []
    for modelset in modelsets:
        at = modelset.corner.temp if temp is None else temp
        name = modelset.candidate.name if modelset.candidate else "baseline"
        title = f"{modelset.kit.name} {modelset.corner.name}, {name}"
        chosen = probes(modelset, geometry_of, extra_vds)
        jobs.append((deck(modelset, chosen, at, f"monitor readings of {title}"), len(chosen),
                     partial(_parse, modelset, chosen, at, extra_vds)))

        # Cell sizes get their own deck, so the monitor deck and its figures stay as they were.
        drawn = cell_geometries(modelset, netlists) if netlists else {}
        monitored = {(probe.model, probe.w_um, probe.l_um) for probe in chosen}
        only = {model: [size for size in found if (model, *size[:2]) not in monitored]
                for model, found in drawn.items()}
        cells = probes(modelset, lambda _, model: only.get(model, []), extra_vds)
        if cells:
            jobs.append((deck(modelset, cells, at, f"cell geometries of {title}"), len(cells),
                         partial(_parse, modelset, cells, at, extra_vds)))
        plans.append(({(model, *size[:2]) for model, found in drawn.items() for size in found}, bool(cells)))

    results = iter(pool.run_texts(jobs))
    rows = []
    for sizes, has_cells in plans:
        for row in next(results):
            both = (row["model"], row["w_um"], row["l_um"]) in sizes
            rows.append(dict(row, geometry="monitor cell" if both else "monitor"))
        if has_cells:
            cell_rows = [dict(row, geometry="cell") for row in next(results)]
            rows += sorted(cell_rows, key=lambda row: (row["model"], row["l_um"], row["w_um"]))
    return rows


def document_geometry(modelset, model):
    """Only the document's 4/0.3 nfet_01v8; other models are not read."""
    if model != DOCUMENT_MODEL:
        return []
    return [(DOCUMENT_WIDTH_UM, DOCUMENT_LENGTH_UM, admitted(modelset, model, DOCUMENT_WIDTH_UM, DOCUMENT_LENGTH_UM))]


# "Which Parameter Bent the Curve", section Examples: its bench and its printed figures.
DOCUMENT_KIT, DOCUMENT_MODEL = "sky130hd", "sky130_fd_pr__nfet_01v8"
DOCUMENT_TEMP, DOCUMENT_VDS = 27.0, 0.9
DOCUMENT_FIGURES = [
    {"example": 1, "vt_lin_v": 0.5986, "current_factor_us": 318.1, "dibl_mv_per_v": 15.4, "id_at_0.9_ua": 109.6},
    {"example": 2, "vt_lin_v": 0.6186, "current_factor_us": 318.1, "dibl_mv_per_v": 15.4, "id_at_0.9_ua": 94.7,
     "knob": ("gate_shift", 0.020)},
    {"example": 3, "vt_lin_v": 0.5966, "current_factor_us": 318.1, "dibl_mv_per_v": 35.4, "knob": ("coupling", 0.02)},
]


def check_document(modelsets):
    """The corner, then one candidate for each later example, carrying that example's knob on nfet_01v8."""
    if modelsets[0].kit.name != DOCUMENT_KIT:
        raise MonitorError(f"the document's bench is a {DOCUMENT_KIT} monitor, not {modelsets[0].kit.name}")
    wanted = [figures["knob"] for figures in DOCUMENT_FIGURES[1:]]
    given = [modelset.knobs(DOCUMENT_MODEL) for modelset in modelsets[1:]]
    if len(given) != len(wanted) or any(knobs != {kind: size} for knobs, (kind, size) in zip(given, wanted)):
        raise MonitorError("the document's examples 2 and 3 need two candidates, in this order: "
                           + ", then ".join(f"{kind} of {size:g} on {DOCUMENT_MODEL}" for kind, size in wanted))


def model_set(kit, corner, candidate=None, **options):
    """The model set of the monitor decks, whose only devices are the kit's monitor models."""
    devices = [("monitor devices", " ".join(device.model for device in kit.monitors))]
    return ModelSet(kit, corner, candidate, netlists=devices, **options)


def run(kit, corner, folder, candidates=(), document=False, workers=None, netlists=()):
    """Reads one model set (the corner, or one candidate) into folder/monitors.csv, with every size
    that the netlists draw, or with document=True the document's bench for the corner and each
    candidate into document.csv."""
    if not document and len(candidates) > 1:
        raise MonitorError("one run folder holds one model set, so give at most one candidate")
    if document and netlists:
        raise MonitorError("the document's bench reads its 4/0.3 um device only, so it takes no netlist")
    modelsets = [model_set(kit, corner, candidate) for candidate in candidates]
    if document or not candidates:
        modelsets.insert(0, model_set(kit, corner))
    pool = Pool(workers=workers, cache=Cache(), spiceinit=kit.spiceinit_text())
    if document:
        check_document(modelsets)
        rows = read(pool, modelsets, DOCUMENT_TEMP, document_geometry, (DOCUMENT_VDS,))
        columns, name = COLUMNS[:-1] + [f"id_at_{DOCUMENT_VDS:g}_ua"], "document.csv"
    else:
        rows = read(pool, modelsets, netlists=netlists)
        columns, name = COLUMNS, "monitors.csv"
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(folder / name, rows, columns)
    record(folder, "monitor" if not document else "document", {
        "kit": kit.name, "corner": corner, "candidates": [candidate.name for candidate in candidates],
        "netlists": [str(path) for path in netlists],
        "model_files": {key: value for modelset in modelsets for key, value in modelset.files().items()},
        "model_subsets": [modelset.record() for modelset in modelsets],
        "ngspice": ngspice_version(), "code_version": __version__,
        "decks": pool.stats.decks, "sweeps": pool.stats.transients, "cached": pool.stats.cached,
        "seconds": round(pool.stats.seconds, 1)})
    return folder / name, rows, pool.stats

