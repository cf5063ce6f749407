# Boosted line stress tests

import numpy as np
import pytest

from meas.tests.helpers import run, write_wave

NS = 1e-9

CELL = """* boost cell
.subckt boostcell a ab line vdd vss
xmu line ab bst bst sg13_lv_pmos w=4u l=0.13u ng=1
xmn line ab vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinv out line vdd vss invcell
.ends
.subckt invcell y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""

DECK = """boost test deck
.include cell.spice
vvdd vdd 0 1.2
xdut a ab line vdd 0 boostcell
+ 
xload vdd line 0 0 sg13_lv_nmos w=1u l=0.13u
.control
xignored a b c d e f
.endc
.end
"""


def line_wave(time, level, starts, length):
    line = np.zeros_like(time)
    for start in starts:
        on = (time >= start) & (time < start + length)
        line[on] = level
    return line


def write_case(folder, line_peak=1.5, bst_peak=1.45, ab_low=0.0, levels=(1.45, 1.40), drop=None, out_on=0.0):
    (folder / "cell.spice").write_text(CELL)
    (folder / "deck.sp").write_text(DECK)
    time = np.arange(0, 300.0001, 0.05) * NS
    vdd = np.full_like(time, 1.2)

    # Two on phases with unequal late levels and one short peak
    line = np.zeros_like(time)
    for (start, level) in zip((40 * NS, 140 * NS), levels):
        on = (time >= start) & (time < start + 40 * NS)
        line[on] = level
    line[np.argmin(np.abs(time - 41 * NS))] = line_peak
    bst = np.where(line > 0.6, np.minimum(line, 1.45), 1.2)
    bst[np.argmin(np.abs(time - 150 * NS))] = bst_peak
    ab = np.where(line > 0.6, ab_low, 1.2)
    columns = {"vdd": vdd, "line": line, "ab": ab, "a": 1.2 - ab, "xdut.bst": bst, "xdut.out": np.where(line > 0.6, out_on, 1.2)}
    columns.pop(drop, None)
    write_wave(folder / "boost.txt", ("time", time), columns)


def measure(folder, *extra):
    return run("boost", folder, "--deck", folder / "deck.sp", "--netlist", folder / "cell.spice",
               "--boosted", "line,xdut.bst", "--line", "line", *extra)


def test_known_answer(tmp_path):
    write_case(tmp_path)
    result = measure(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["line_max_v"] == pytest.approx(1.5)
    assert figures["bst_max_v"] == pytest.approx(1.45)

    # The NMOS load gate to its grounded source and bulk carries the line peak
    assert figures["vgs_max_v"] == pytest.approx(1.5)
    assert figures["vgb_max_v"] == pytest.approx(1.5)

    # The driver gate at 0 V against its boosted drain
    assert figures["vgd_max_v"] == pytest.approx(1.5)

    # Lowest late level, read 1 ns before the fall
    assert figures["line_on_v"] == pytest.approx(1.40)
    assert figures["peak_v"] == pytest.approx(1.5)


@pytest.mark.parametrize("line_peak, bst_peak", [(1.5, 1.7), (1.7, 1.5)])
def test_worst_in_both_orders(tmp_path, line_peak, bst_peak):
    write_case(tmp_path, line_peak=line_peak, bst_peak=bst_peak)
    result = measure(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["peak_v"] == pytest.approx(max(line_peak, bst_peak))


@pytest.mark.parametrize("levels", [(1.45, 1.30), (1.30, 1.45)])
def test_lowest_level_in_both_orders(tmp_path, levels):
    write_case(tmp_path, levels=levels)
    result = measure(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["line_on_v"] == pytest.approx(1.30)


def test_gate_below_ground_counts(tmp_path):
    # A driver gate undershoot to -0.3 V against a 1.45 V boost node gives 1.75 V
    write_case(tmp_path, ab_low=-0.3)
    result = measure(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["vgs_max_v"] == pytest.approx(1.75)
    assert result.figures["peak_v"] == pytest.approx(1.8)


def test_missing_terminal_wave(tmp_path):
    write_case(tmp_path, drop="xdut.out")
    result = measure(tmp_path)
    assert result.returncode != 0
    assert "peak_v" not in result.figures


def test_missing_line(tmp_path):
    write_case(tmp_path, drop="line")
    result = measure(tmp_path)
    assert result.returncode != 0
    assert result.figures == {}


def test_garbled_wave(tmp_path):
    write_case(tmp_path)
    with open(tmp_path / "boost.txt", "a") as handle:
        handle.write("1e-6 garbled 1 2 3 4 5 6\n")
    result = measure(tmp_path)
    assert result.returncode != 0
    assert result.figures == {}


def test_no_complete_on_phase(tmp_path):
    write_case(tmp_path)
    result = run("boost", tmp_path, "--deck", tmp_path / "deck.sp", "--netlist", tmp_path / "cell.spice",
                 "--boosted", "line,xdut.bst", "--line", "vdd")
    assert result.returncode != 0
    assert "peak_v" not in result.figures


def test_unknown_subcircuit(tmp_path):
    write_case(tmp_path)
    (tmp_path / "deck.sp").write_text(DECK.replace("boostcell\n", "othercell\n", 1))
    result = measure(tmp_path)
    assert result.returncode != 0
    assert result.figures == {}


def test_missing_netlist(tmp_path):
    write_case(tmp_path)
    result = run("boost", tmp_path, "--deck", tmp_path / "deck.sp", "--netlist", tmp_path / "none.spice",
                 "--boosted", "line", "--line", "line")
    assert result.returncode != 0
    assert result.figures == {}


def test_drain_source_against_line_rating(tmp_path):
    # The inverter output undershoots to -0.4 V while its PMOS source sits at 1.2 V
    write_case(tmp_path, out_on=-0.4)
    result = measure(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["vds_max_v"] == pytest.approx(1.6)
    assert result.figures["line_v"] == pytest.approx(1.6)

    # The inverter NMOS sees the 1.5 V line on its gate against the -0.4 V drain
    assert result.figures["vgd_max_v"] == pytest.approx(1.9)
    assert result.figures["peak_v"] == pytest.approx(1.9)


def test_line_rating_takes_the_line_peak(tmp_path):
    write_case(tmp_path, line_peak=1.55)
    result = measure(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["line_v"] == pytest.approx(1.55)


def test_bootstrapped_net_counts_through_its_devices(tmp_path):
    # A node riding at 1.7 V is read, and its NMOS drain reaches both ratings
    write_case(tmp_path, out_on=1.7)
    result = measure(tmp_path, "--bootstrapped", "xdut.out")
    assert result.returncode == 0, result.stderr
    assert result.figures["out_max_v"] == pytest.approx(1.7)
    assert result.figures["vds_max_v"] == pytest.approx(1.7)
    assert result.figures["vdb_max_v"] == pytest.approx(1.7)
    assert result.figures["line_v"] == pytest.approx(1.7)

    # The drain-bulk junction is printed, not held: the gate pairs stay at the 1.5 V line
    assert result.figures["peak_v"] == pytest.approx(1.5)


def test_shielded_gate_to_bulk_is_left_out(tmp_path):
    write_case(tmp_path, line_peak=1.8)
    plain = measure(tmp_path)
    shielded = measure(tmp_path, "--shielded", "xload,xdut.xinv.xn")
    assert plain.returncode == 0 and shielded.returncode == 0, shielded.stderr
    assert plain.figures["vgb_max_v"] == pytest.approx(1.8)
    assert shielded.figures["vgb_shielded_max_v"] == pytest.approx(1.8)
    assert shielded.figures["vgb_max_v"] == pytest.approx(1.45)


def test_unknown_shielded_device(tmp_path):
    write_case(tmp_path)
    result = measure(tmp_path, "--shielded", "xdut.xnone")
    assert result.returncode != 0
    assert "peak_v" not in result.figures
