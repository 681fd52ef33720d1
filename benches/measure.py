#!/usr/bin/env python3
# ===========================================================================
# measure.py  code readout and timing figures of converter benches
# ===========================================================================
"""Reads the waveform table that a converter bench writes with wrdata
(set wr_singlescale, set wr_vecnames) and prints its figures."""

import argparse
import bisect
import math
import os
import sys

PERIOD = 100e-9
LSB_PER_AMP = 256 / 40e-6
RECLOSE_WINDOW = 5e-9
STEP_BEFORE = 20e-9
STEP_AFTER = 200e-9
HALF_REFERENCE = 20e-6
BITS = 8
# parked currents are read this long before the edge that ends their cycle
READ_AHEAD = 2e-9

# phase-gated drives and the enables whose end closes their transfer
GATED_DRIVES = {
    "n1_c":  ["s_n1"],
    "n23_c": ["s_n23"],
    "p4_c":  ["s_p4"],
    "p4_cd": ["s_p4"],
    "p4_cc": ["s_p4"],
    "pr_c":  ["s_pr"],
    "mr_c":  ["s_mri_c"],
    "mr_ci": ["s_mri_c"],
    "ms_c":  ["s_ms"],
    "ms_cc": ["s_ms"],
    "az":    ["az_e"],
}


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Waveform table
# ---------------------------------------------------------------------------

def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header or header[0] != "time":
                raise MeasureError(f"{path}: no header line starting with 'time'")
            names = [_short_name(name) for name in header]
            columns = {name: [] for name in names}
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != len(names):
                    raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number") from None
                for name, value in zip(names, values):
                    columns[name].append(value)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return columns


def _short_name(name):
    # v(xdut.n1_c) -> n1_c, i(vdd) -> i_vdd
    name = name.lower()
    if name.startswith("i(") and name.endswith(")"):
        return "i_" + name[2:-1]
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def column(table, name):
    if name not in table:
        raise MeasureError(f"vector {name} is missing from the table")
    return table[name]


# ---------------------------------------------------------------------------
# Crossings and sampling
# ---------------------------------------------------------------------------

def crossings(time, values, level, direction):
    """Interpolated times where values cross level; direction +1 rising, -1 falling."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before >= 0 > after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def sample(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"sample at {at:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (at - time[low]) / span
    return values[low] + share * (values[high] - values[low])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def codes(table, vdd):
    """CODE read in the middle of every VALID strobe, with the strobe times."""
    time = column(table, "time")
    bits = [column(table, f"code{bit}") for bit in range(8)]
    strobes = crossings(time, column(table, "valid"), vdd / 2, +1)
    results = []
    for start in strobes:
        at = start + PERIOD / 2
        value = 0
        for bit in range(8):
            if sample(time, bits[bit], at) > vdd / 2:
                value |= 1 << bit
        results.append((start, value))
    return results


def ideal_code(current):
    return current * LSB_PER_AMP


def supply_current(table, strobe, vdd):
    """Average supply current over the 80 cycles whose code VALID carries."""
    time = column(table, "time")
    edges = [edge for edge in crossings(time, column(table, "clk"), vdd / 2, +1) if edge <= strobe]
    if not edges:
        raise MeasureError("no clock edge before the strobe")
    end = edges[-1] - PERIOD
    start = end - 80 * PERIOD
    if start < time[0]:
        raise MeasureError("the conversion starts before the run")
    current = [-value for value in column(table, "i_vdd")]
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right <= left:
            continue
        middle = (left + right) / 2
        total += sample(time, current, middle) * (right - left)
    return total / (end - start)


def reclose(table, vdd):
    """Latest time after the edge that ends a transfer at which its gated drive closes again.

    A drive still opening just after the edge is not a re-close; a rise once it is open is."""
    time = column(table, "time")
    clock_edges = crossings(time, column(table, "clk"), vdd / 2, +1)
    worst = 0.0
    for drive, enables in GATED_DRIVES.items():
        level = column(table, drive)
        for enable in enables:
            for fall in crossings(time, column(table, enable), vdd / 2, -1):
                before = [edge for edge in clock_edges if edge <= fall]
                if not before:
                    continue
                edge = before[-1]
                first = bisect.bisect_right(time, edge)
                last = bisect.bisect_right(time, edge + RECLOSE_WINDOW)
                opened = False
                for index in range(first, last):
                    if level[index] <= vdd / 2:
                        opened = True
                    elif opened:
                        worst = max(worst, time[index] - edge)
    return worst


def cycle_0_levels(table, strobe_times, vdd, node):
    """Largest |V(node) - V(VE)| at the start of each conversion whose code was strobed."""
    time = column(table, "time")
    edges = crossings(time, column(table, "clk"), vdd / 2, +1)
    worst = 0.0
    for strobe in strobe_times:
        before = [edge for edge in edges if edge <= strobe]
        if not before:
            raise MeasureError("no clock edge before the strobe")
        start = before[-1] - 81 * PERIOD
        difference = sample(time, column(table, node), start) - sample(time, column(table, "ve"), start)
        if abs(difference) > abs(worst):
            worst = difference
    return worst


def conversion_start(table, strobe, vdd):
    """Start of cycle 0 of the conversion whose code the strobe carries."""
    time = column(table, "time")
    before = [edge for edge in crossings(time, column(table, "clk"), vdd / 2, +1) if edge <= strobe]
    if not before:
        raise MeasureError("no clock edge before the strobe")
    start = before[-1] - 81 * PERIOD
    if start < time[0]:
        raise MeasureError("the conversion starts before the run")
    return start


def peak_to_peak(table, node, start, end):
    """Largest minus smallest value of a node from start to end."""
    time = column(table, "time")
    values = column(table, node)
    inside = [sample(time, values, start), sample(time, values, end)]
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, end)
    inside += values[first:last]
    return max(inside) - min(inside)


def step_time(table):
    """Time at which the supply is halfway through its step."""
    time = column(table, "time")
    supply = column(table, "vdd")
    initial = supply[0]
    for index in range(1, len(supply)):
        if abs(supply[index] - initial) >= 0.05:
            before, after = supply[index - 1] - initial, supply[index] - initial
            level = math.copysign(0.05, after)
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError("the supply never steps by 50 mV")


def step_change(table, node, moment):
    """Change of a node from STEP_BEFORE ahead of moment to STEP_AFTER past it,
    and its largest signed excursion from the first value in that window."""
    time = column(table, "time")
    values = column(table, node)
    start, end = moment - STEP_BEFORE, moment + STEP_AFTER
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"the step window of {node} lies outside the run")
    reference = sample(time, values, start)
    change = sample(time, values, end) - reference
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, end)
    peak = change
    for value in values[first:last]:
        if abs(value - reference) > abs(peak):
            peak = value - reference
    return change, peak


def bit_cycle(bit, step):
    """Cycle of a bit-cycle of bit 1 to 8, and of the rounding division as bit 9."""
    return 2 + 9 * (bit - 1) + step


def decisions(table, start, vdd):
    """CMPO just before the edge that ends each bit-cycle 5, bits 1 to 9."""
    time = column(table, "time")
    cmpo = column(table, "cmpo")
    return [int(sample(time, cmpo, start + (bit_cycle(bit, 5) + 1) * PERIOD - 1e-9) > vdd / 2)
            for bit in range(1, BITS + 2)]


def parked_current(table, magnitude, high, low):
    """Current through a park switch from node high to node low.

    The kit's model gives channel currents unsigned, so the direction comes from the
    voltage across the switch."""
    levels = zip(column(table, magnitude), column(table, high), column(table, low))
    return [value if above >= below else -value for value, above, below in levels]


def residue_errors(table, start, vdd, current):
    """MR's residue and PR's half as parked on the park line, against their ideal values.

    The residue before the decision of bit k is read at the end of bit-cycle 4, from the
    photodiode pair until the first bit decided 1 and from the residue pair after it. The
    half of bit k is read at the end of bit-cycle 6, and that of the rounding division in
    the cycle after the conversion. MR's columns are positive when it sinks, PR's when it
    sources. The ideal residue subtracts the halves of the bits that were decided 1."""
    time = column(table, "time")
    photodiode = parked_current(table, "mr_photodiode_ids", "ve", "mr")
    residue_pair = parked_current(table, "mr_residue_ids", "ve", "ms")
    parked_half = parked_current(table, "pr_parked_ids", "pr", "ve")
    decided = decisions(table, start, vdd)
    residue_na, half_na = [], []
    ideal = current
    selected = photodiode
    for bit in range(1, BITS + 2):
        at = start + (bit_cycle(bit, 4) + 1) * PERIOD - READ_AHEAD
        residue_na.append((sample(time, selected, at) - ideal) * 1e9)
        half_cycle = bit_cycle(bit, 6) if bit <= BITS else 80
        at = start + (half_cycle + 1) * PERIOD - READ_AHEAD
        half_na.append((sample(time, parked_half, at) - 2 * HALF_REFERENCE / 2 ** bit) * 1e9)
        if bit <= BITS and decided[bit - 1]:
            ideal -= 2 * HALF_REFERENCE / 2 ** bit
            selected = residue_pair
    return residue_na, half_na, decided


def largest_excursion(table, node, start, end):
    """Largest signed departure of a node within start to end from its level at start."""
    time = column(table, "time")
    values = column(table, node)
    reference = sample(time, values, start)
    worst = 0.0
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, end)
    for value in values[first:last] + [sample(time, values, end)]:
        if abs(value - reference) > abs(worst):
            worst = value - reference
    return worst


def first_residue_sample(table, start, vdd):
    """Start of the cycle in which MR's residue pair first samples, or None."""
    time = column(table, "time")
    rises = [moment for moment in crossings(time, column(table, "s_ms"), vdd / 2, +1)
             if start < moment < start + 80 * PERIOD]
    if not rises:
        return None
    return start + math.floor((rises[0] - start) / PERIOD) * PERIOD


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def figures(bench, table, vdd, inputs):
    found = codes(table, vdd)
    if len(found) < len(inputs):
        raise MeasureError(f"{len(found)} VALID strobes, expected {len(inputs)}")
    found = found[:len(inputs)]
    errors = [code - ideal_code(current) for (_, code), current in zip(found, inputs)]
    result = {}

    if bench == "conversion":
        result["code"] = found[0][1]
        result["code_error_lsb"] = errors[0]
        result["idd_ua"] = supply_current(table, found[0][0], vdd) * 1e6
        result["reclose_ns"] = reclose(table, vdd) * 1e9
        start = conversion_start(table, found[0][0], vdd)
        bit1 = (start + 2 * PERIOD, start + 7 * PERIOD)
        result["vdda_bit1_mv"] = peak_to_peak(table, "vdda", *bit1) * 1e3
        result["vrefp_bit1_mv"] = peak_to_peak(table, "vrefp", *bit1) * 1e3
        result["vdda_end_v"] = sample(column(table, "time"), column(table, "vdda"), start + 80 * PERIOD - 1e-9)
        result["vrefp_cycle0_mv"] = largest_excursion(table, "vrefp", start, start + PERIOD) * 1e3
        first = first_residue_sample(table, start, vdd)
        if first is not None:
            result["vrefp_residue_sample_mv"] = largest_excursion(table, "vrefp", first, first + PERIOD) * 1e3
        residue_na, half_na, decided = residue_errors(table, start, vdd, inputs[0])
        for bit, error in enumerate(residue_na):
            result[f"residue_error_bit{bit}_na"] = error
        for bit, error in enumerate(half_na, start=1):
            result[f"half_error_bit{bit}_na"] = error
        result["code_truncated"] = sum(value << (BITS - 1 - index) for index, value in enumerate(decided[:BITS]))
        result["rounding_bit"] = decided[BITS]

    elif bench == "transfer":
        for current, (_, code), error in zip(inputs, found, errors):
            text = f"{current * 1e6:g}"
            tag = text.replace(".", "u") if "." in text else text + "u"
            result[f"code_{tag}"] = code
            result[f"error_{tag}_lsb"] = error
        result["worst_error_lsb"] = max(abs(error) for error in errors)

    elif bench == "range_ends":
        result["zero_code"] = found[0][1]
        result["idd_zero_ua"] = supply_current(table, found[0][0], vdd) * 1e6
        result["zero_error_lsb"] = errors[0]
        result["full_code"] = found[1][1]
        result["full_error_lsb"] = errors[1]
        result["valid_gap_cycles"] = (found[1][0] - found[0][0]) / PERIOD
        result["in_ve_mv"] = cycle_0_levels(table, [strobe for strobe, _ in found], vdd, "in_pin") * 1e3

    elif bench == "overrange":
        result["overrange_code"] = found[0][1]
        result["next_code"] = found[1][1]
        result["next_error_lsb"] = errors[1]

    elif bench in ("supply_step", "step_decision"):
        result["code_plain"] = found[0][1]
        result["code_stepped"] = found[1][1]
        result["code_shift_lsb"] = found[1][1] - found[0][1]
        moment = step_time(table)
        change, peak = step_change(table, "vdda", moment)
        plain, _ = step_change(table, "vdda", moment - 80 * PERIOD)
        result["vdda_step_mv"] = change * 1e3
        result["vdda_step_peak_mv"] = peak * 1e3
        result["vdda_plain_mv"] = plain * 1e3

    else:
        raise MeasureError(f"unknown bench {bench}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a converter bench")
    parser.add_argument("bench", choices=["conversion", "transfer", "range_ends", "overrange", "supply_step",
                                          "step_decision"])
    parser.add_argument("--table", help="wrdata table (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--inputs", help="input currents in uA, comma-separated, in conversion order "
                        "(default: the deck's input_ua column)")
    arguments = parser.parse_args(argv)

    try:
        table_path = arguments.table or os.path.join(os.environ["SIGNOFF_DIR"], "waves.txt")
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        table = read_table(table_path)
        if arguments.inputs:
            inputs = [float(text) * 1e-6 for text in arguments.inputs.split(",")]
        else:
            inputs = [column(table, "input_ua")[0] * 1e-6]
        result = figures(arguments.bench, table, vdd, inputs)
    except KeyError as error:
        print(f"measure: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (MeasureError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"measure: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
