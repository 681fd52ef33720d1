#!/usr/bin/env python3
# ===========================================================================
# transfer_split.py  transfer-error split of the divider bench
# ===========================================================================
"""Reads the table that the divider bench writes (split.txt) and prints,
for every transfer, the delivering cell's output conductance, the V* of
both cells on the bus side, the predicted error g_A (V*_B - V*_A) and the
measured change of the delivered current."""

import argparse
import math
import os
import sys

PERIOD = 100e-9
HALF = 50e-9
LEAD = 700e-9
GUARD = 0.5e-9
WINDOW = 2e-9

COLUMNS = ["time", "vdda", "db", "ve", "n1", "n2", "n3", "p4", "pr", "ipr",
           "i_n1", "i_n2", "i_n3", "i_p4", "i_pr",
           "g_n1", "g_n2", "g_n3", "g_p4", "g_pr"]

# bench cycle in which each cell or pair samples on DB
SAMPLINGS = [
    ("b1_n23a", 1),
    ("b1_p4",   2),
    ("b1_n1",   3),
    ("b1_n23b", 4),
    ("b1_pr",   5),
    ("b2_n23a", 10),
    ("b2_p4",   11),
    ("b2_n1",   12),
    ("b2_n23b", 13),
    ("b2_pr",   14),
]

# cycle, delivering cell, the cycle in which it sampled, receiver
TRANSFERS = [
    (2,  "n3", 1,  "p4"),
    (3,  "p4", 2,  "n1"),
    (3,  "n2", 1,  "n1"),
    (4,  "n1", 3,  "n23"),
    (5,  "n3", 4,  "pr"),
    (6,  "pr", 5,  "probe"),
    (10, "pr", 5,  "n23"),
    (11, "n3", 10, "p4"),
    (12, "p4", 11, "n1"),
    (12, "n2", 10, "n1"),
    (13, "pr", 5,  "n23"),
    (13, "n1", 12, "n23"),
    (14, "n3", 13, "pr"),
    (15, "pr", 14, "probe"),
]

# a delivering N cell sinks more as its drain rises, a P cell sources less
SIGN = {"n1": 1, "n2": 1, "n3": 1, "p4": -1, "pr": -1}


class SplitError(Exception):
    pass


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if header != COLUMNS:
                raise SplitError(f"{path}: header {header} is not {COLUMNS}")
            rows = []
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != len(COLUMNS):
                    raise SplitError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise SplitError(f"{path}:{number}: not a number") from None
                if not all(math.isfinite(value) for value in values):
                    raise SplitError(f"{path}:{number}: not a finite number")
                rows.append(values)
    except OSError as error:
        raise SplitError(f"{path}: {error.strerror}") from None
    table = {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}
    end = LEAD + 16 * PERIOD
    if not rows or table["time"][-1] < end - GUARD:
        raise SplitError(f"{path}: the table ends before {end * 1e9:.0f} ns")
    return table


def average(table, name, moment):
    """Mean of a column over the WINDOW that ends at moment."""
    times = table["time"]
    values = [value for time, value in zip(times, table[name])
              if moment - WINDOW <= time <= moment]
    if not values:
        raise SplitError(f"no samples of {name} before {moment * 1e9:.1f} ns")
    return sum(values) / len(values)


def coarse_end(cycle):
    return LEAD + cycle * PERIOD + HALF - GUARD


def fine_end(cycle):
    return LEAD + (cycle + 1) * PERIOD - GUARD


def largest(values):
    """The value of largest magnitude, the first of equals."""
    return max(values, key=abs)


# ---------------------------------------------------------------------------
# Split
# ---------------------------------------------------------------------------

def split(table):
    figures = []

    vstar = {}
    for name, cycle in SAMPLINGS:
        moment = fine_end(cycle)
        vstar[cycle] = average(table, "db", moment)
        excursion = average(table, "db", coarse_end(cycle)) - average(table, "ve", coarse_end(cycle))
        figures.append((f"vstar_{name}_mv", 1e3 * (vstar[cycle] - average(table, "ve", moment))))
        figures.append((f"excursion_{name}_mv", 1e3 * excursion))

    spreads = []
    for bit in ("b1", "b2"):
        levels = [vstar[cycle] for name, cycle in SAMPLINGS if name.startswith(bit)]
        spreads.append(1e3 * (max(levels) - min(levels)))
    figures.append(("ve_diff_mv", max(spreads)))

    drains = []
    for cycle, cell, sampled, receiver in TRANSFERS:
        moment = fine_end(cycle)
        if receiver == "probe":
            delivered = average(table, "ipr", moment)
            receiving = average(table, "ve", moment)
        else:
            delivered = average(table, f"i_{cell}", moment)
            receiving = vstar[cycle]
        held = average(table, f"i_{cell}", fine_end(sampled))
        gout = average(table, f"g_{cell}", moment)
        difference = receiving - vstar[sampled]
        predicted = SIGN[cell] * gout * difference
        measured = delivered - held
        drains.append(average(table, cell, moment) - average(table, cell, fine_end(sampled)))
        label = f"split_c{cycle}_{cell}_to_{receiver}"
        figures.append((f"{label}_gout_us", 1e6 * gout))
        figures.append((f"{label}_vstar_mv", 1e3 * difference))
        figures.append((f"{label}_predicted_na", 1e9 * predicted))
        figures.append((f"{label}_measured_na", 1e9 * measured))
    figures.append(("drain_ve_mv", 1e3 * largest(drains)))

    rail = [average(table, "vdda", fine_end(cycle)) for cycle in range(1, 16)]
    figures.append(("vdda_v", rail[0]))
    figures.append(("vdda_ripple_mv", 1e3 * (max(rail) - min(rail))))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "split.txt"))
    arguments = parser.parse_args(argv)
    try:
        figures = split(read_table(arguments.table))
    except SplitError as error:
        print(f"transfer_split: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
