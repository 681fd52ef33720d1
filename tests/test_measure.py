# ===========================================================================
# test_measure.py  known-answer tests of the bench measurements
# ===========================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

VDD = 1.2
STEP = 1e-9
PERIOD = measure.PERIOD


# ---------------------------------------------------------------------------
# Synthetic bench tables
# ---------------------------------------------------------------------------

def clock(moment):
    phase = (moment - 100e-9) % PERIOD
    return VDD if moment >= 100e-9 and phase < PERIOD / 2 else 0.0


def make_table(path, strobes, codes, current=300e-6, drives=None, extra=None):
    """Writes a wrdata-like table: CODE set at each strobe, VALID high one cycle."""
    drives = drives or {}
    extra = extra or {}
    names = ["time", "v(clk)", "v(valid)"] + [f"v(code{bit})" for bit in range(8)] + ["i(vdd)"]
    names += [f"v(xdut.{name})" for name in drives] + [f"v({name})" for name in extra]
    end = max(strobes) + 2 * PERIOD
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        moment = 0.0
        while moment <= end:
            code = 0
            valid = 0.0
            for strobe, value in zip(strobes, codes):
                if moment >= strobe:
                    code = value
                if strobe <= moment < strobe + PERIOD:
                    valid = VDD
            row = [moment, clock(moment), valid]
            row += [VDD if code >> bit & 1 else 0.0 for bit in range(8)]
            row += [-current]
            row += [function(moment) for function in drives.values()]
            row += [function(moment) for function in extra.values()]
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
            moment += STEP
    return str(path)


def strobe_at(cycle):
    # strobes follow a rising clock edge by a bridge delay
    return 100e-9 + cycle * PERIOD + 0.5e-9


# ---------------------------------------------------------------------------
# Code readout
# ---------------------------------------------------------------------------

def test_code_bit_order(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82), strobe_at(162)], [1, 128])
    found = measure.codes(measure.read_table(path), VDD)
    assert [code for _, code in found] == [1, 128]


def test_conversion_error_against_ideal(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [175])
    table = measure.read_table(path)
    (_, code), = measure.codes(table, VDD)
    assert code - measure.ideal_code(27.3e-6) == pytest.approx(0.28, abs=1e-9)


def test_supply_current_average(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [3], current=250e-6)
    table = measure.read_table(path)
    assert measure.supply_current(table, strobe_at(82), VDD) == pytest.approx(250e-6, rel=1e-3)


def test_transfer_worst_in_either_order(tmp_path):
    strobes = [strobe_at(82 + 80 * index) for index in range(2)]
    for inputs in ([10e-6, 20e-6], [20e-6, 10e-6]):
        codes = [round(measure.ideal_code(current)) for current in inputs]
        codes[inputs.index(20e-6)] += 2
        path = make_table(tmp_path / "t.txt", strobes, codes)
        result = measure.figures("transfer", measure.read_table(path), VDD, inputs)
        assert result["worst_error_lsb"] == pytest.approx(2.0)


def test_valid_gap_in_cycles(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82), strobe_at(162)], [0, 255],
                      extra={"in_pin": lambda t: 0.8, "ve": lambda t: 0.75})
    result = measure.figures("range_ends", measure.read_table(path), VDD, [0.0, 39.8e-6])
    assert result["valid_gap_cycles"] == pytest.approx(80.0)
    assert result["full_error_lsb"] == pytest.approx(0.28, abs=1e-9)
    assert result["in_ve_mv"] == pytest.approx(50.0)
    assert result["idd_zero_ua"] == pytest.approx(300.0, rel=1e-3)


def test_overrange_codes_in_order(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82), strobe_at(162)], [255, 63])
    result = measure.figures("overrange", measure.read_table(path), VDD, [45e-6, 10.05e-6])
    assert result["overrange_code"] == 255
    assert result["next_code"] == 63
    assert result["next_error_lsb"] == pytest.approx(63 - 64.32, abs=1e-9)


def test_supply_step_shift_sign(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82), strobe_at(162)], [174, 172],
                      extra={"vdd": stepped_supply(0.1), "vdda": lambda t: 0.78})
    result = measure.figures("supply_step", measure.read_table(path), VDD, [27.3e-6, 27.3e-6])
    assert result["code_shift_lsb"] == -2


# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

def conversion_rails(vdda, vrefp, currents=None):
    """Quiet drives and the rails given; the conversion of strobe_at(82) starts at 200 ns."""
    extra = {"vdda": vdda, "vrefp": vrefp, "cmpo": lambda t: 0.0, "mr_photodiode_ids": lambda t: 0.0,
             "mr_residue_ids": lambda t: 0.0, "pr_parked_ids": lambda t: 0.0, "ve": lambda t: 0.35,
             "mr": lambda t: 0.35, "ms": lambda t: 0.35, "pr": lambda t: 0.35}
    extra.update(currents or {})
    return {"drives": gated_drives(0), "extra": extra}


def window(moment, start, end):
    return start <= moment < end


CYCLE_0 = 100e-9 + PERIOD


def test_bit1_excursions(tmp_path):
    def vdda(moment):
        level = 0.78 if moment < CYCLE_0 + 60 * PERIOD else 0.79
        if window(moment, CYCLE_0 + 4 * PERIOD, CYCLE_0 + 4.5 * PERIOD):
            level += 3e-3
        if window(moment, CYCLE_0 + 10 * PERIOD, CYCLE_0 + 11 * PERIOD):
            level += 10e-3
        return level

    def vrefp(moment):
        return 0.35 - (1.5e-3 if window(moment, CYCLE_0 + 3 * PERIOD, CYCLE_0 + 3.2 * PERIOD) else 0.0)

    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [175], **conversion_rails(vdda, vrefp))
    result = measure.figures("conversion", measure.read_table(path), VDD, [27.3e-6])
    assert result["vdda_bit1_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["vrefp_bit1_mv"] == pytest.approx(1.5, abs=1e-6)
    assert result["vdda_end_v"] == pytest.approx(0.79, abs=1e-9)


def test_bit1_window_edges(tmp_path):
    # a bump in cycle 1 and one in cycle 7 lie outside cycles 2 to 6
    def vdda(moment):
        if window(moment, CYCLE_0 + 1.2 * PERIOD, CYCLE_0 + 1.8 * PERIOD):
            return 0.785
        if window(moment, CYCLE_0 + 7.2 * PERIOD, CYCLE_0 + 7.8 * PERIOD):
            return 0.775
        if window(moment, CYCLE_0 + 6.5 * PERIOD, CYCLE_0 + 6.6 * PERIOD):
            return 0.7805
        return 0.78

    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [175], **conversion_rails(vdda, lambda t: 0.35))
    result = measure.figures("conversion", measure.read_table(path), VDD, [27.3e-6])
    assert result["vdda_bit1_mv"] == pytest.approx(0.5, abs=1e-6)
    assert result["vrefp_bit1_mv"] == pytest.approx(0.0, abs=1e-9)


def test_conversion_without_rails(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [175], drives=gated_drives(0))
    with pytest.raises(measure.MeasureError):
        measure.figures("conversion", measure.read_table(path), VDD, [27.3e-6])


# ---------------------------------------------------------------------------
# Residue after each bit
# ---------------------------------------------------------------------------

# 27.3 uA decides 1 0 1 0 1 1 1 0 and rounds up (code 175); MR holds each
# residue with a known error, and PR each half
INPUT = 27.3e-6
BITS_27U3 = [1, 0, 1, 0, 1, 1, 1, 0, 1]


def cycle_start(cycle):
    return CYCLE_0 + cycle * PERIOD


def residue_currents(residue_offset, half_offset, first_pair_offset=0.0, decided=BITS_27U3):
    """Parked currents over bit-cycle 4 (MR) and bit-cycle 6 (PR) of every bit, MR on
    the photodiode pair until the first bit decided 1 and on the residue pair after."""
    ideal = [INPUT]
    for bit, value in enumerate(BITS_27U3[:8], start=1):
        ideal.append(ideal[-1] - (40e-6 / 2 ** bit if value else 0.0))
    first_one = decided.index(1) + 1

    def residue_bit(moment):
        for bit in range(1, 10):
            if window(moment, cycle_start(measure.bit_cycle(bit, 4)), cycle_start(measure.bit_cycle(bit, 5))):
                return bit
        return None

    def half_bit(moment):
        for bit in range(1, 10):
            cycle = measure.bit_cycle(bit, 6) if bit < 9 else 80
            if window(moment, cycle_start(cycle), cycle_start(cycle + 1)):
                return bit
        return None

    def photodiode(moment):
        bit = residue_bit(moment)
        return ideal[0] + first_pair_offset if bit and bit <= first_one else 27.3e-6

    def residue_pair(moment):
        bit = residue_bit(moment)
        return ideal[bit - 1] + residue_offset if bit and bit > first_one else 0.0

    def half(moment):
        bit = half_bit(moment)
        return 40e-6 / 2 ** bit + half_offset if bit else 0.0

    def cmpo(moment):
        for bit, value in enumerate(decided, start=1):
            cycle = measure.bit_cycle(bit, 5)
            if window(moment, cycle_start(cycle) + 0.5 * PERIOD, cycle_start(cycle + 1)):
                return VDD * value
        return 0.0

    # unsigned channel currents, with the park line above MR's nodes and below PR's
    return {"mr_photodiode_ids": lambda t: abs(photodiode(t)), "mr_residue_ids": lambda t: abs(residue_pair(t)),
            "pr_parked_ids": lambda t: abs(half(t)), "cmpo": cmpo,
            "ve": lambda t: 0.35, "mr": lambda t: 0.35 - (1e-3 if photodiode(t) >= 0 else -1e-3),
            "ms": lambda t: 0.35 - (1e-3 if residue_pair(t) >= 0 else -1e-3),
            "pr": lambda t: 0.35 + (1e-3 if half(t) >= 0 else -1e-3)}


def test_residue_errors_known(tmp_path):
    currents = residue_currents(-40e-9, 12e-9, first_pair_offset=25e-9)
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [175],
                      **conversion_rails(lambda t: 0.78, lambda t: 0.35, currents))
    result = measure.figures("conversion", measure.read_table(path), VDD, [INPUT])
    assert result["code_truncated"] == 0b10101110
    assert result["rounding_bit"] == 1
    assert result["residue_error_bit0_na"] == pytest.approx(25.0, abs=1e-3)
    for bit in range(1, 9):
        assert result[f"residue_error_bit{bit}_na"] == pytest.approx(-40.0, abs=1e-3)
    for bit in range(1, 10):
        assert result[f"half_error_bit{bit}_na"] == pytest.approx(12.0, abs=1e-3)


def test_residue_sign_from_the_switch_voltage(tmp_path):
    # a residue pair that sources 30 nA into the park line reads as -30 nA
    currents = residue_currents(0.0, 0.0)
    ideal_bit8 = 0.1125e-6  # 27.3 - 20 - 5 - 1.25 - 0.625 - 0.3125
    base = currents["mr_residue_ids"]
    window_8 = (cycle_start(measure.bit_cycle(9, 4)), cycle_start(measure.bit_cycle(9, 5)))
    currents["mr_residue_ids"] = lambda t: 30e-9 if window(t, *window_8) else base(t)
    currents["ms"] = lambda t: 0.36 if window(t, *window_8) else 0.349
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [175],
                      **conversion_rails(lambda t: 0.78, lambda t: 0.35, currents))
    result = measure.figures("conversion", measure.read_table(path), VDD, [INPUT])
    assert result["residue_error_bit8_na"] == pytest.approx(-30.0 - ideal_bit8 * 1e9, abs=1e-3)


def test_residue_errors_follow_the_decisions(tmp_path):
    # a decision read as 0 where the circuit subtracted leaves a residue error of a whole half
    wrong = list(BITS_27U3)
    wrong[2] = 0
    currents = residue_currents(0.0, 0.0, decided=wrong)
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [175],
                      **conversion_rails(lambda t: 0.78, lambda t: 0.35, currents))
    result = measure.figures("conversion", measure.read_table(path), VDD, [INPUT])
    assert result["residue_error_bit2_na"] == pytest.approx(0.0, abs=1e-3)
    assert result["residue_error_bit3_na"] == pytest.approx(-5000.0, abs=1e-3)


def test_vrefp_excursions_either_sign(tmp_path):
    first_sample = CYCLE_0 + 10 * PERIOD

    def s_ms(moment):
        return VDD if window(moment, first_sample + 0.5e-9, first_sample + PERIOD) else 0.0

    for bump_0, bump_residue in ((-4e-3, 2.5e-3), (3e-3, -6e-3)):
        def vrefp(moment, bump_0=bump_0, bump_residue=bump_residue):
            if window(moment, CYCLE_0 + 10e-9, CYCLE_0 + 30e-9):
                return 0.35 + bump_0
            if window(moment, CYCLE_0 + 20 * PERIOD, CYCLE_0 + 20.5 * PERIOD):
                return 0.35 + 0.02
            if window(moment, first_sample + 5e-9, first_sample + 20e-9):
                return 0.35 + bump_residue
            return 0.35

        rails = conversion_rails(lambda t: 0.78, vrefp)
        rails["drives"]["s_ms"] = s_ms
        path = make_table(tmp_path / "t.txt", [strobe_at(82)], [175], **rails)
        result = measure.figures("conversion", measure.read_table(path), VDD, [INPUT])
        assert result["vrefp_cycle0_mv"] == pytest.approx(bump_0 * 1e3, abs=1e-6)
        assert result["vrefp_residue_sample_mv"] == pytest.approx(bump_residue * 1e3, abs=1e-6)


def test_no_residue_sample_without_subtraction(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [0],
                      **conversion_rails(lambda t: 0.78, lambda t: 0.35))
    result = measure.figures("conversion", measure.read_table(path), VDD, [0.0])
    assert "vrefp_residue_sample_mv" not in result


def test_conversion_without_currents(tmp_path):
    rails = conversion_rails(lambda t: 0.78, lambda t: 0.35)
    del rails["extra"]["pr_parked_ids"]
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [175], **rails)
    with pytest.raises(measure.MeasureError):
        measure.figures("conversion", measure.read_table(path), VDD, [INPUT])


STEP_AT = 100e-9 + 121 * PERIOD


def stepped_supply(delta):
    def supply(moment):
        share = min(max((moment - STEP_AT) / 10e-9, 0.0), 1.0)
        return VDD + delta * share
    return supply


def rail_with_step(settled, first_spike, second_spike, plain=0.0):
    """VDDA settles by `settled` after the step, with two spikes on the way;
    one conversion earlier it moves by `plain` across the same window."""
    def vdda(moment):
        level = 0.78
        if moment >= STEP_AT + 30e-9:
            level += settled
        if window(moment, STEP_AT + 10e-9, STEP_AT + 20e-9):
            level += first_spike
        if window(moment, STEP_AT + 50e-9, STEP_AT + 60e-9):
            level += second_spike
        if moment >= STEP_AT - 80 * PERIOD + 100e-9:
            level -= plain
        return level
    return vdda


def stepped_table(path, supply, vdda):
    return make_table(path, [strobe_at(82), strobe_at(162)], [174, 174],
                      extra={"vdd": supply, "vdda": vdda})


def test_vdda_step_figures(tmp_path):
    path = stepped_table(tmp_path / "t.txt", stepped_supply(0.1), rail_with_step(1.5e-3, -4e-3, 2e-3, plain=0.5e-3))
    result = measure.figures("supply_step", measure.read_table(path), VDD, [27.3e-6, 27.3e-6])
    assert result["vdda_step_mv"] == pytest.approx(1.5, abs=1e-6)
    assert result["vdda_step_peak_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert result["vdda_plain_mv"] == pytest.approx(-0.5, abs=1e-6)


def test_vdda_step_peak_other_order(tmp_path):
    path = stepped_table(tmp_path / "t.txt", stepped_supply(0.1), rail_with_step(-1.0e-3, 2e-3, -5e-3))
    result = measure.figures("step_decision", measure.read_table(path), VDD, [20.25e-6, 20.25e-6])
    assert result["vdda_step_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert result["vdda_step_peak_mv"] == pytest.approx(-6.0, abs=1e-6)


def test_vdda_step_down(tmp_path):
    path = stepped_table(tmp_path / "t.txt", stepped_supply(-0.1), rail_with_step(-2e-3, 0.0, 0.0))
    table = measure.read_table(path)
    assert measure.step_time(table) == pytest.approx(STEP_AT + 5e-9, abs=1e-12)
    result = measure.figures("supply_step", table, VDD, [27.3e-6, 27.3e-6])
    assert result["vdda_step_mv"] == pytest.approx(-2.0, abs=1e-6)


def test_vdda_step_missing(tmp_path):
    path = stepped_table(tmp_path / "t.txt", lambda t: VDD, rail_with_step(0.0, 0.0, 0.0))
    with pytest.raises(measure.MeasureError):
        measure.figures("supply_step", measure.read_table(path), VDD, [27.3e-6, 27.3e-6])
    path = make_table(tmp_path / "u.txt", [strobe_at(82), strobe_at(162)], [174, 174],
                      extra={"vdd": stepped_supply(0.1)})
    with pytest.raises(measure.MeasureError):
        measure.figures("supply_step", measure.read_table(path), VDD, [27.3e-6, 27.3e-6])


# ---------------------------------------------------------------------------
# Re-closing drives
# ---------------------------------------------------------------------------

def gated_drives(glitch, late_open=0.0, name="n1_c", enable_name="s_n1"):
    """A drive high in the first half of cycle 3; its enable falls just after the edge ending it."""
    start = 100e-9 + 3 * PERIOD
    end = start + PERIOD

    def enable(moment):
        return VDD if start + 0.5e-9 <= moment < end + 1e-9 else 0.0

    def drive(moment):
        if start + 3e-9 <= moment < start + PERIOD / 2:
            return VDD
        if glitch and end + 1e-9 <= moment < end + 1e-9 + glitch:
            return VDD
        if late_open and end <= moment < end + late_open:
            return VDD
        return 0.0

    quiet = lambda moment: 0.0  # noqa: E731
    drives = {name: drive, enable_name: enable}
    for other in ("n1_c", "n23_c", "p4_c", "p4_cd", "p4_cc", "pr_c", "mr_c", "mr_ci", "ms_c", "ms_cc", "az",
                  "s_n1", "s_n23", "s_p4", "s_pr", "s_ms", "s_mri_c", "az_e"):
        drives.setdefault(other, quiet)
    return drives


def test_reclose_absent(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [0], drives=gated_drives(0))
    assert measure.reclose(measure.read_table(path), VDD) == 0.0


def test_reclose_found(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [0], drives=gated_drives(2e-9))
    assert measure.reclose(measure.read_table(path), VDD) == pytest.approx(3e-9, abs=1.1e-9)


def test_reclose_found_on_bus_drives(tmp_path):
    for name, enable in (("ms_cc", "s_ms"), ("p4_cd", "s_p4")):
        path = make_table(tmp_path / "t.txt", [strobe_at(82)], [0],
                          drives=gated_drives(2e-9, name=name, enable_name=enable))
        assert measure.reclose(measure.read_table(path), VDD) == pytest.approx(3e-9, abs=1.1e-9)


def test_late_opening_is_no_reclose(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [0], drives=gated_drives(0, late_open=2e-9))
    assert measure.reclose(measure.read_table(path), VDD) == 0.0


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_line(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(valid)\n0 0\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_vector(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(valid)\n0 0\n1e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.codes(measure.read_table(path), VDD)


def test_too_few_strobes(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [5])
    with pytest.raises(measure.MeasureError):
        measure.figures("range_ends", measure.read_table(path), VDD, [0.0, 39.8e-6])


def test_main_fails_without_table(tmp_path, capsys):
    assert measure.main(["conversion", "--table", str(tmp_path / "none.txt"),
                         "--vdd", "1.2", "--inputs", "27.3"]) == 1
