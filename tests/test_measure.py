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


def test_supply_step_shift_sign(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82), strobe_at(162)], [174, 172],
                      extra={"vdd": stepped_supply(0.1), "vdda": lambda t: 0.78})
    result = measure.figures("supply_step", measure.read_table(path), VDD, [27.3e-6, 27.3e-6])
    assert result["code_shift_lsb"] == -2


# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

def conversion_rails(vdda, vrefp):
    """Quiet drives and the rails given; the conversion of strobe_at(82) starts at 200 ns."""
    return {"drives": gated_drives(0), "extra": {"vdda": vdda, "vrefp": vrefp}}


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
    for other in ("n1_c", "n23_c", "p4_c", "p4_cd", "p4_cc", "pr_c", "mr_c", "mr_ci", "mr_cc", "az",
                  "s_n1", "s_n23", "s_p4", "s_pr", "s_mr", "s_mri_c", "az_e"):
        drives.setdefault(other, quiet)
    return drives


def test_reclose_absent(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [0], drives=gated_drives(0))
    assert measure.reclose(measure.read_table(path), VDD) == 0.0


def test_reclose_found(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [0], drives=gated_drives(2e-9))
    assert measure.reclose(measure.read_table(path), VDD) == pytest.approx(3e-9, abs=1.1e-9)


def test_reclose_found_on_bus_drives(tmp_path):
    for name, enable in (("mr_cc", "s_mr"), ("p4_cd", "s_p4")):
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
