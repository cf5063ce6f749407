# Loop margin tests

import math

import numpy as np
import pytest

from meas.loop import return_ratio
from meas.tests.helpers import run, write_wave
from meas.wavefile import MeasError

FREQUENCY = np.logspace(3, 10, 701)


class Loop:
    # Model a differential stage broken between a (feedback side) and b (amplifier input)
    def __init__(self, gm=1e-3, gc=0.4e-3, pole=200e6, conductance=1e-6,
                 source_cap=0.3e-12, cross_cap=0.1e-12, load_cap=0.5e-12, frequency=FREQUENCY):
        self.frequency = frequency
        s = 2j * np.pi * frequency
        self.gm = gm / (1 + s / (2 * np.pi * pole))
        self.gc = gc / (1 + s / (2 * np.pi * pole / 2))
        self.source = conductance + s * source_cap
        self.cross = s * cross_cap
        self.load = s * load_cap + 1e-9

    def true_dm(self):
        return self.gm / (self.source + 2 * self.cross + self.load)

    def true_cm(self):
        return self.gc / (self.source + self.load)

    def probe(self, v_pos, v_neg, i_pos, i_neg):
        # Solve ap, an, bp, bn and both i(Vinj) by nodal analysis at every frequency
        result = np.zeros((self.frequency.size, 6), dtype=complex)
        for k in range(self.frequency.size):
            gm, gc, ys, yx, yl = self.gm[k], self.gc[k], self.source[k], self.cross[k], self.load[k]
            matrix = np.array([
                [ys + yx, -yx, gm / 2 + gc / 2, -gm / 2 + gc / 2, -1, 0],
                [-yx, ys + yx, -gm / 2 + gc / 2, gm / 2 + gc / 2, 0, -1],
                [0, 0, yl, 0, 1, 0],
                [0, 0, 0, yl, 0, 1],
                [-1, 0, 1, 0, 0, 0],
                [0, -1, 0, 1, 0, 0],
            ])
            result[k] = np.linalg.solve(matrix, np.array([i_pos, i_neg, 0, 0, v_pos, v_neg]))
        return result.T

    def dm_runs(self, current=0.5):
        runs = []
        for excitation in ((0.5, -0.5, 0, 0), (0, 0, current, -current)):
            ap, an, bp, bn, ip, i_n = self.probe(*excitation)
            runs += [ap - an, bp - bn, ip - i_n]
        return runs

    def cm_runs(self, current=0.5):
        runs = []
        for excitation in ((1, 1, 0, 0), (0, 0, current, current)):
            ap, an, bp, bn, ip, i_n = self.probe(*excitation)
            runs += [(ap + an) / 2, (bp + bn) / 2, ip + i_n]
        return runs


def crossing(ratio_of):
    low, high = math.log(1e3), math.log(1e10)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(ratio_of(math.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    frequency = math.exp(low)
    return frequency, 180 + math.degrees(np.angle(ratio_of(frequency)))


def analytic(kind, loop_args):
    def ratio_of(frequency):
        loop = Loop(frequency=np.array([frequency]), **loop_args)
        return (loop.true_dm() if kind == "dm" else loop.true_cm())[0]
    return crossing(ratio_of)


@pytest.fixture(scope="module")
def loop():
    return Loop()


def test_differential_probe(loop):
    assert np.allclose(return_ratio(*loop.dm_runs()), loop.true_dm(), rtol=1e-9)
    assert abs(loop.true_dm()[0]) > 100


def test_common_mode_probe(loop):
    assert np.allclose(return_ratio(*loop.cm_runs()), loop.true_cm(), rtol=1e-9)


def test_bilateral_break():
    # Give the break reverse transmission so the cross term of Tian's formula matters
    rng = np.random.default_rng(3)
    y11, y12, y21, y22 = rng.normal(size=(4, 50)) + 1j * rng.normal(size=(4, 50))
    runs = []
    for v_inj, i_inj in ((1.0, 0.0), (0.0, 1.0)):
        solved = [np.linalg.solve(np.array([[y11[k], y12[k], -1], [y21[k], y22[k], 1], [-1, 1, 0]]),
                                  np.array([i_inj, 0, v_inj])) for k in range(50)]
        runs += list(np.array(solved).T)
    assert np.allclose(return_ratio(*runs), (y12 + y21) / (y11 + y22), rtol=1e-9)


def test_swapped_runs(loop):
    va1, vb1, i1, va2, vb2, i2 = loop.dm_runs()
    with pytest.raises(MeasError):
        return_ratio(va2, vb2, i2, va1, vb1, i1)


def test_reversed_probe(loop):
    va1, vb1, i1, va2, vb2, i2 = loop.dm_runs()
    with pytest.raises(MeasError):
        return_ratio(vb1, va1, i1, vb2, va2, i2)


def test_current_sign(loop):
    va1, vb1, i1, va2, vb2, i2 = loop.dm_runs()
    wrong = return_ratio(va1, vb1, -i1, va2, vb2, -i2)
    assert np.max(np.abs(wrong / loop.true_dm() - 1)) > 0.5


def test_injection_factor_of_two(loop):
    wrong = return_ratio(*loop.dm_runs(current=1.0))
    assert np.max(np.abs(wrong / loop.true_dm() - 1)) > 0.3


P1_LOOPS = {"cm1_p1_": {"gc": 0.3e-3}, "cm2_p1_": {"gc": 0.2e-3, "load_cap": 0.2e-12}}


def loop_files(folder, loop, op_shift=-0.0032, drop_node=None, files=None, op_shift_p1=0.0021):
    data = {
        "loop_dm": loop.dm_runs(),
        "loop_cm1": loop.cm_runs(),
        "loop_cm2": Loop(gc=0.2e-3).cm_runs(),
        "loop_cm1_p1": Loop(**P1_LOOPS["cm1_p1_"]).cm_runs(),
        "loop_cm2_p1": Loop(**P1_LOOPS["cm2_p1_"]).cm_runs(),
    }
    for name, runs in data.items():
        for run, columns in (("v", runs[:3]), ("i", runs[3:])):
            write_wave(folder / f"{name}_{run}.txt", ("frequency", FREQUENCY), dict(zip(("va", "vb", "iv"), columns)))
    vgate = np.full(FREQUENCY.size, 1e-3, dtype=complex)
    vout = 3000 * vgate / (1 + 1j * FREQUENCY / 1e5)
    write_wave(folder / "loop_ol.txt", ("frequency", FREQUENCY), {"vout": vout, "vgate": vgate})
    nodes = {"o1p": 0.61, "o1n": 0.6, "outp": 0.62, "outn": 0.59, "ctl1": 0.45, "ctl2": 0.7}
    (folder / "loop_op.txt").write_text(
        "".join(f"{name} = {value:.6e}\n" for name, value in nodes.items() if name != drop_node))
    shifted = dict(nodes, ctl2=nodes["ctl2"] + op_shift, o1p=nodes["o1p"] + 0.001)
    (folder / "loop_tran.txt").write_text("".join(f"{name} {value:.6e}\n" for name, value in shifted.items()))

    # Shift a different node in p1, so a swap of the two comparisons shows
    (folder / "loop_op_p1.txt").write_text("".join(f"{name} = {value:.6e}\n" for name, value in nodes.items()))
    shifted = dict(nodes, outn=nodes["outn"] + op_shift_p1)
    (folder / "loop_tran_p1.txt").write_text("".join(f"{name} = {value:.6e}\n" for name, value in shifted.items()))
    for name in files or ():
        (folder / name).unlink()


def test_margins(tmp_path, loop):
    loop_files(tmp_path, loop)
    result = run("loop", tmp_path)
    assert result.returncode == 0, result.stderr
    for prefix, kind, args in (("", "dm", {}), ("cm1_", "cm", {}), ("cm2_", "cm", {"gc": 0.2e-3})):
        frequency, pm = analytic(kind, args)
        assert result.figures[f"{prefix}pm_deg"] == pytest.approx(pm, abs=0.1)
        assert result.figures[f"{prefix}ugf_mhz"] == pytest.approx(frequency / 1e6, rel=2e-3)
    for prefix, args in P1_LOOPS.items():
        frequency, pm = analytic("cm", args)
        name = prefix.replace("_p1_", "_")
        assert result.figures[f"{name}pm_p1_deg"] == pytest.approx(pm, abs=0.1)
        assert result.figures[f"{name}ugf_p1_mhz"] == pytest.approx(frequency / 1e6, rel=2e-3)
    assert result.figures["gain_db"] == pytest.approx(20 * math.log10(3000), abs=1e-3)
    assert result.figures["op_diff_mv"] == pytest.approx(3.2, rel=1e-4)
    assert result.figures["op_diff_p1_mv"] == pytest.approx(2.1, rel=1e-4)


def test_operating_point_too_far(tmp_path, loop):
    loop_files(tmp_path, loop, op_shift=0.006)
    result = run("loop", tmp_path)
    assert result.returncode != 0
    assert result.figures["op_diff_mv"] == pytest.approx(6.0, rel=1e-4)
    assert "pm_deg" in result.figures


def test_node_missing(tmp_path, loop):
    loop_files(tmp_path, loop, drop_node="ctl1")
    result = run("loop", tmp_path)
    assert result.returncode != 0
    assert "op_diff_mv" not in result.figures
    assert "ctl1" in result.stderr


def test_positive_feedback(tmp_path):
    loop_files(tmp_path, Loop(gm=-1e-3))
    result = run("loop", tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.figures
    assert "cm1_pm_deg" in result.figures


@pytest.mark.parametrize("args", [
    {"gm": 1e-9},
    {"pole": 1e13, "source_cap": 1e-16, "cross_cap": 0.0, "load_cap": 1e-16},
])
def test_never_crosses(tmp_path, args):
    loop_files(tmp_path, Loop(**args))
    result = run("loop", tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.figures


def test_missing_file(tmp_path, loop):
    loop_files(tmp_path, loop, files=["loop_cm2_i.txt"])
    result = run("loop", tmp_path)
    assert result.returncode != 0
    assert "cm2_pm_deg" not in result.figures and "pm_deg" in result.figures


def test_p1_operating_point_too_far(tmp_path, loop):
    loop_files(tmp_path, loop, op_shift_p1=-0.0055)
    result = run("loop", tmp_path)
    assert result.returncode != 0
    assert result.figures["op_diff_p1_mv"] == pytest.approx(5.5, rel=1e-4)
    assert result.figures["op_diff_mv"] == pytest.approx(3.2, rel=1e-4)
    assert "loop_op_p1.txt" in result.stderr


@pytest.mark.parametrize("missing, absent, present", [
    ("loop_cm2_p1_v.txt", "cm2_pm_p1_deg", "cm2_pm_deg"),
    ("loop_cm1_p1_i.txt", "cm1_pm_p1_deg", "cm1_pm_deg"),
    ("loop_tran_p1.txt", "op_diff_p1_mv", "op_diff_mv"),
])
def test_p1_file_missing(tmp_path, loop, missing, absent, present):
    loop_files(tmp_path, loop, files=[missing])
    result = run("loop", tmp_path)
    assert result.returncode != 0
    assert absent not in result.figures and present in result.figures


def test_runs_of_two_sweeps(tmp_path, loop):
    # The two runs of a loop must share their frequencies
    loop_files(tmp_path, loop)
    va, vb, iv = loop.dm_runs()[3:]
    write_wave(tmp_path / "loop_dm_i.txt", ("frequency", FREQUENCY * 1.01), {"va": va, "vb": vb, "iv": iv})
    result = run("loop", tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.figures and "cm1_pm_deg" in result.figures


def test_swapped_run_files(tmp_path, loop):
    loop_files(tmp_path, loop)
    (tmp_path / "loop_dm_v.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "loop_dm_i.txt").rename(tmp_path / "loop_dm_v.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "loop_dm_i.txt")
    result = run("loop", tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.figures
