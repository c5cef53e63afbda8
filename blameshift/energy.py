"""The energy method against "Find the Missing Femtojoules": its clock driver simulated on its own bench.

The shipped driver (W_N = 8, W_P = 16 µm at 0.15 µm) drives 60 fF at 100 MHz with 2 ns input
edges, at tt and 27 °C. The supply's charge over one cycle from 11 to 21 ns, times the supply,
must agree with the document's 421.3 fJ, and the charge into the load over the half cycle in which
it rises, times the supply, with C·VDD² (194.4 fJ), each within 1%.
"""

import math

from . import BlameshiftError, kits
from .cache import Cache
from .decks import fill
from .folders import read_csv, write_csv
from .measure import parse
from .pool import Pool

NS, PS, FF, FJ = 1e-9, 1e-12, 1e-15, 1e-15

# "Find the Missing Femtojoules", Examples, example 1 (the shipped driver), and its bench
BENCH = {"wn": 8, "wp": 16, "length": 0.15, "load": 60 * FF, "vdd": 1.8, "temp": 27.0, "period": 10 * NS,
         "edge": 2 * NS, "window": (11 * NS, 21 * NS)}
DOCUMENT = {"energy_fj": 421.3, "rise_ps": 196.3, "fall_ps": 166.1}
LIMIT_PCT = 1.0
COLUMNS = ["figure", "measured", "against", "unit", "error_pct", "limit_pct"]
NAMES = ("supply", "charged", "rise20", "rise80", "fall80", "fall20")


class EnergyError(BlameshiftError):
    pass


def deck():
    bench = BENCH
    start, end = bench["window"]
    return fill("energy", title="clock driver of Find the Missing Femtojoules, example 1",
                models="\n".join(kits.kit("sky130hd").model_lines("tt")), temp=bench["temp"], vdd=bench["vdd"],
                wn=bench["wn"], wp=bench["wp"], length=bench["length"], load=f"{bench['load'] / FF:g}f",
                delay=1 * NS, edge=bench["edge"], width=bench["period"] / 2 - bench["edge"], period=bench["period"],
                print_step=1 * PS, stop=end + 4 * NS, step=10 * PS, window_start=start, window_end=end,
                charge_start=start + bench["period"] / 2, low=0.2 * bench["vdd"], high=0.8 * bench["vdd"])


def figures(values):
    """{figure: (measured, against, unit)}: the energy a cycle, the load's part of it, and the output edges."""
    vdd, load = BENCH["vdd"], BENCH["load"]
    missing = [name for name in NAMES if values.get(name) is None]
    if missing:
        raise EnergyError(f"the bench printed no {', '.join(missing)}")
    return {"energy": (-values["supply"] * vdd / FJ, DOCUMENT["energy_fj"], "fJ"),
            "load energy": (values["charged"] * vdd / FJ, load * vdd ** 2 / FJ, "fJ"),
            "rise": ((values["rise80"] - values["rise20"]) / PS, DOCUMENT["rise_ps"], "ps"),
            "fall": ((values["fall20"] - values["fall80"]) / PS, DOCUMENT["fall_ps"], "ps")}


def rows_of(found):
    rows = []
    for figure, (measured, against, unit) in found.items():
        gated = unit == "fJ"
        rows.append({"figure": figure, "measured": measured, "against": against, "unit": unit,
                     "error_pct": 100 * (measured - against) / against, "limit_pct": LIMIT_PCT if gated else ""})
    return rows


def judge(rows):
    """(figure, error, passed) of each gated figure, read from the rows as written; both must be there."""
    found, outcomes = {}, []
    for row in rows:
        found[row.get("figure")] = row
    for figure in ("energy", "load energy"):
        row = found.get(figure)
        try:
            measured, against = float(row["measured"]), float(row["against"])
        except (TypeError, KeyError, ValueError):
            outcomes.append((figure, math.inf, False))
            continue
        if not (math.isfinite(measured) and math.isfinite(against)) or against <= 0:
            outcomes.append((figure, math.inf, False))
            continue
        error = 100 * (measured - against) / against
        outcomes.append((figure, error, abs(error) <= LIMIT_PCT))
    return outcomes


def command(folder, workers=None):
    kit = kits.kit("sky130hd")
    pool = Pool(workers=workers, cache=Cache(), spiceinit=kit.spiceinit_text())
    values = pool.run_text(deck(), 1, lambda output: parse(output, NAMES), "energy")
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(folder / "energy_check.csv", rows_of(figures(values)), COLUMNS)

    rows = read_csv(folder / "energy_check.csv")
    for row in rows:
        print(f"energy check: {row['figure']} {float(row['measured']):.2f} {row['unit']} against "
              f"{float(row['against']):.2f} {row['unit']} ({float(row['error_pct']):+.3f}%)"
              + (f", limit {row['limit_pct']}%" if row["limit_pct"] else ", not gated"))
    outcomes = judge(rows)
    failed = [figure for figure, _, passed in outcomes if not passed]
    print(f"energy check: {len(outcomes) - len(failed)} of {len(outcomes)} figures within {LIMIT_PCT:g}%"
          + (f"; FAILS at {', '.join(failed)}" if failed else "")
          + f"; {pool.stats.transients} transients, {pool.stats.cpu_seconds:.1f} CPU-s of ngspice")
    return 1 if failed else 0
