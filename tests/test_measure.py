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
    path = make_table(tmp_path / "t.txt", [strobe_at(82), strobe_at(162)], [174, 172])
    result = measure.figures("supply_step", measure.read_table(path), VDD, [27.3e-6, 27.3e-6])
    assert result["code_shift_lsb"] == -2


# ---------------------------------------------------------------------------
# Re-closing drives
# ---------------------------------------------------------------------------

def gated_drives(glitch, late_open=0.0):
    """n1_c high in the first half of cycle 3; its enable falls just after the edge ending it."""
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
    drives = {"n1_c": drive, "s_n1": enable}
    for name in ("n23_c", "p4_c", "pr_c", "mr_c", "az", "s_n23", "s_p4", "s_pr", "s_mr", "s_mri_c", "az_e"):
        drives[name] = quiet
    return drives


def test_reclose_absent(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [0], drives=gated_drives(0))
    assert measure.reclose(measure.read_table(path), VDD) == 0.0


def test_reclose_found(tmp_path):
    path = make_table(tmp_path / "t.txt", [strobe_at(82)], [0], drives=gated_drives(2e-9))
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
