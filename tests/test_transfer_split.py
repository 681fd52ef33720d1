# ===========================================================================
# test_transfer_split.py  known-answer tests of the divider's error split
# ===========================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import transfer_split as split  # noqa: E402

STEP = 0.5e-9
END = split.LEAD + 17 * split.PERIOD


# ---------------------------------------------------------------------------
# Synthetic tables
# ---------------------------------------------------------------------------

def cycle_of(moment):
    return int((moment - split.LEAD) // split.PERIOD)


def write_table(path, db=None, vdda=None, drain=None):
    """Every column constant within a cycle. The bus steps 1 mV a cycle
    above VE, N3 sinks 1 nA more and P4 gives 2 nA more every cycle."""
    db = db or (lambda cycle: 0.35 + 1e-3 * cycle)
    vdda = vdda or (lambda cycle: 0.8)
    drain = drain or (lambda cycle: 0.36)
    with open(path, "w") as handle:
        handle.write(" ".join(split.COLUMNS) + "\n")
        step = 0
        while step * STEP <= END:
            moment = step * STEP
            cycle = cycle_of(moment)
            values = {name: 0.0 for name in split.COLUMNS}
            values.update(time=moment, vdda=vdda(cycle), db=db(cycle), ve=0.35,
                          ipr=10e-6 + 3e-9 * cycle,
                          i_n3=20e-6 + 1e-9 * cycle, i_p4=20e-6 + 2e-9 * cycle,
                          i_pr=10e-6, g_n3=10e-6, g_p4=5e-6, g_pr=4e-6)
            for cell in ("n1", "n2", "n3", "p4", "pr"):
                values[cell] = drain(cycle)
            handle.write(" ".join(f"{values[name]:.12e}" for name in split.COLUMNS) + "\n")
            step += 1
    return path


def figures_of(path):
    return dict(split.split(split.read_table(str(path))))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_vstar_and_excursion(tmp_path):
    figures = figures_of(write_table(tmp_path / "split.txt"))
    assert figures["vstar_b1_p4_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["excursion_b2_pr_mv"] == pytest.approx(14.0, abs=1e-6)
    assert figures["ve_diff_mv"] == pytest.approx(4.0, abs=1e-6)


def test_transfer_from_an_n_cell(tmp_path):
    figures = figures_of(write_table(tmp_path / "split.txt"))
    # N3 sampled in cycle 1 and delivers to P4 in cycle 2: the bus is 1 mV
    # higher, so 10 uS sinks 10 nA more, and the table says 1 nA more
    assert figures["split_c2_n3_to_p4_gout_us"] == pytest.approx(10.0, rel=1e-6)
    assert figures["split_c2_n3_to_p4_vstar_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["split_c2_n3_to_p4_predicted_na"] == pytest.approx(10.0, rel=1e-6)
    assert figures["split_c2_n3_to_p4_measured_na"] == pytest.approx(1.0, rel=1e-6)


def test_transfer_from_a_p_cell_has_the_other_sign(tmp_path):
    figures = figures_of(write_table(tmp_path / "split.txt"))
    # a P cell gives less as its drain rises
    assert figures["split_c3_p4_to_n1_predicted_na"] == pytest.approx(-5.0, rel=1e-6)
    assert figures["split_c3_p4_to_n1_measured_na"] == pytest.approx(2.0, rel=1e-6)


def test_transfer_into_the_probe_reads_the_probe(tmp_path):
    figures = figures_of(write_table(tmp_path / "split.txt"))
    # PR held 10 uA when it sampled in cycle 5, the probe reads 10.018 uA in
    # cycle 6 at VE, 5 mV below PR's V*
    assert figures["split_c6_pr_to_probe_measured_na"] == pytest.approx(18.0, rel=1e-6)
    assert figures["split_c6_pr_to_probe_vstar_mv"] == pytest.approx(-5.0, abs=1e-6)
    assert figures["split_c6_pr_to_probe_predicted_na"] == pytest.approx(20.0, rel=1e-6)


def test_rail_ripple(tmp_path):
    figures = figures_of(write_table(tmp_path / "split.txt",
                                     vdda=lambda cycle: 0.8 + (2e-3 if cycle == 7 else 0.0)))
    assert figures["vdda_v"] == pytest.approx(0.8, abs=1e-9)
    assert figures["vdda_ripple_mv"] == pytest.approx(2.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Worst picks in both orders
# ---------------------------------------------------------------------------

def test_largest_keeps_its_sign_in_both_orders():
    assert split.largest([1.0, -3.0]) == -3.0
    assert split.largest([-3.0, 1.0]) == -3.0
    assert split.largest([3.0, -1.0]) == 3.0


def test_spread_is_the_larger_division_in_both_orders(tmp_path):
    wide_first = write_table(tmp_path / "first.txt",
                             db=lambda cycle: 0.35 + (5e-3 if cycle == 3 else 0.0))
    wide_second = write_table(tmp_path / "second.txt",
                              db=lambda cycle: 0.35 + (5e-3 if cycle == 12 else 0.0))
    assert figures_of(wide_first)["ve_diff_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures_of(wide_second)["ve_diff_mv"] == pytest.approx(5.0, abs=1e-6)


def test_drain_picks_the_largest_move_in_both_orders(tmp_path):
    low = write_table(tmp_path / "low.txt", drain=lambda cycle: 0.36 - (4e-3 if cycle == 2 else 0.0))
    high = write_table(tmp_path / "high.txt", drain=lambda cycle: 0.36 + (4e-3 if cycle == 13 else 0.0))
    assert figures_of(low)["drain_ve_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert figures_of(high)["drain_ve_mv"] == pytest.approx(4.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    assert split.main(["--table", str(tmp_path / "absent.txt")]) == 1


def test_wrong_header_fails(tmp_path):
    path = write_table(tmp_path / "split.txt")
    lines = open(path).read().splitlines()
    lines[0] = lines[0].replace("i_n3", "i_x3")
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(split.SplitError):
        split.read_table(str(path))


def test_garbled_number_fails(tmp_path):
    path = write_table(tmp_path / "split.txt")
    lines = open(path).read().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    assert split.main(["--table", str(path)]) == 1


def test_table_cut_short_fails(tmp_path):
    path = write_table(tmp_path / "split.txt")
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[:1000]) + "\n")
    with pytest.raises(split.SplitError):
        split.read_table(str(path))
