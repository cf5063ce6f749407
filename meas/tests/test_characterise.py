# Characterisation tests

import numpy as np
import pytest

from meas import characterise
from meas.characterise import (capacitor_sizes, fill, fit_inverse_gain, check_log, read_sweeps, slew_rate,
                               spice_number, tail_devices, two_pole, wake_delay)
from meas.tests.helpers import clock, write_wave
from meas.wavefile import MeasError

FREQUENCY = np.logspace(4, 10, 121)

NETLIST = """* test netlist
.subckt ophab_scnet bp bn xp xn outp outn p1e vcmi vss
XCSP xn bp cap_cmim w=25.765u l=25.765u m=1
XCFP xn outp cap_cmim w=18.205u
+ l=18.205u m=1
XCSN xp bn cap_cmim w=25.765u l=25.765u m=1
XCFN xp outn cap_cmim w=18.205u l=18.205u m=1
.ends
.subckt ophab_ota inp inn outp outn o1p o1n ctl1 ctl2 vbpt vbn vbnc vbpl pdab vdd vss
XM1 tail inn fp vdd sg13_lv_pmos w=48u l=0.2u ng=8
XM2 tail ctl1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XM14 vdd vbpt tail vdd sg13_lv_pmos w=32u l=1u ng=16
XM18 vdd vdd tail vdd sg13_lv_pmos w=12u l=0.2u ng=2
.ends
"""
FIXTURE = """xloadp nextp 0 cap_cmim w=25.8u l=25.8u
xloadn nextn 0 cap_cmim w=25.8u l=25.8u
"""


def loop_gain(beta, a0, gbw, p2, frequency=FREQUENCY):
    s = 1j * frequency
    return beta * a0 / ((1 + s * a0 / gbw) * (1 + s / p2))


@pytest.mark.parametrize("beta, a0, gbw, p2", [
    (0.6, 2400, 100e6, 150e6),
    (0.3, 5000, 40e6, 200e6),
])
def test_two_pole_recovers_gbw_and_p2(beta, a0, gbw, p2):
    loop = two_pole(FREQUENCY, loop_gain(beta, a0, gbw, p2))
    assert loop["t0"] == pytest.approx(beta * a0, rel=0.01)
    measured_beta = loop["t0"] / a0
    assert loop["t0"] * loop["p1"] / measured_beta == pytest.approx(gbw, rel=0.01)
    assert loop["p2"] == pytest.approx(p2, rel=0.01)


def test_two_pole_rejects_positive_feedback():
    with pytest.raises(MeasError):
        two_pole(FREQUENCY, -loop_gain(0.6, 2400, 100e6, 150e6))


def test_two_pole_rejects_a_loop_that_never_crosses():
    with pytest.raises(MeasError):
        two_pole(FREQUENCY[:40], loop_gain(0.6, 2400, 100e6, 150e6, FREQUENCY[:40]))


def sweep_levels(ginv, offset=3e-6):
    vod = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, -0.1, -0.2, -0.3, -0.4, -0.5, -0.6])
    return vod, offset + vod * (ginv[0] + ginv[1] * vod + ginv[2] * vod ** 2)


@pytest.mark.parametrize("ginv", [(4.1e-4, 2e-6, 4e-5), (2e-4, -3e-5, 1e-4)])
def test_gain_fit_recovers_coefficients(ginv):
    fitted = fit_inverse_gain(*sweep_levels(ginv))
    assert fitted == pytest.approx(ginv, rel=1e-6, abs=1e-12)


def test_gain_fit_needs_both_signs():
    vod, vin = sweep_levels((4e-4, 0, 0))
    keep = vod >= 0
    with pytest.raises(MeasError):
        fit_inverse_gain(vod[keep], vin[keep])


def test_gain_fit_rejects_reversed_sign():
    with pytest.raises(MeasError):
        fit_inverse_gain(*sweep_levels((-4e-4, 0, 0)))


def write_sweeps(folder, ginv):
    vod, vin = sweep_levels(ginv)
    current = np.arange(7) * 0.05e-6
    write_wave(folder / "held_sweep_up.txt", ("i-sweep", current), {"vod": vod[:7], "vin": vin[:7]})
    write_wave(folder / "held_sweep_down.txt", ("i-sweep", current),
               {"vod": np.concatenate([[0.0], vod[7:]]), "vin": np.concatenate([[vin[0]], vin[7:]])})


def test_sweep_files_give_the_fit(tmp_path):
    write_sweeps(tmp_path, (4.1e-4, 2e-6, 4e-5))
    assert fit_inverse_gain(*read_sweeps(tmp_path)) == pytest.approx((4.1e-4, 2e-6, 4e-5), rel=1e-6)


def test_missing_sweep_file_fails(tmp_path):
    write_sweeps(tmp_path, (4.1e-4, 2e-6, 4e-5))
    (tmp_path / "held_sweep_down.txt").unlink()
    with pytest.raises(MeasError):
        read_sweeps(tmp_path)


def test_garbled_sweep_file_fails(tmp_path):
    write_sweeps(tmp_path, (4.1e-4, 2e-6, 4e-5))
    text = (tmp_path / "held_sweep_up.txt").read_text().splitlines()
    text[3] = text[3].replace("e", "x", 1)
    (tmp_path / "held_sweep_up.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasError):
        read_sweeps(tmp_path)


def test_ngspice_errors_fail():
    check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "held")
    for line in ("Error: The operating point could not be simulated successfully.",
                 "doAnalyses: TRAN:  Timestep too small; trouble with node \"mset\"",
                 "op simulation(s) aborted"):
        with pytest.raises(MeasError):
            check_log(f"Circuit: OPHAB\n{line}\n", "held")


def test_template_fields():
    assert fill("a @x@ b @y@", {"x": 1, "y": "z"}) == "a 1 b z"
    with pytest.raises(MeasError):
        fill("a @x@ b @y@", {"x": 1})
    with pytest.raises(MeasError):
        fill("a @x@", {"x": 1, "y": 2})


def test_netlist_sizes_and_tail():
    sizes = capacitor_sizes(NETLIST, FIXTURE)
    assert sizes["cs"] == pytest.approx((25.765e-6, 25.765e-6))
    assert sizes["cf"] == pytest.approx((18.205e-6, 18.205e-6))
    assert sizes["cload"] == pytest.approx((25.8e-6, 25.8e-6))
    assert tail_devices(NETLIST) == ["xm2", "xm14"]
    assert spice_number("1.5meg") == 1.5e6 and spice_number("2f") == 2e-15
    with pytest.raises(MeasError):
        capacitor_sizes(NETLIST.replace("XCSN xp bn cap_cmim w=25.765u", "XCSN xp bn cap_cmim w=20u"), FIXTURE)
    with pytest.raises(MeasError):
        tail_devices(NETLIST.replace("tail", "tl"))


def step_wave(rates, kick=2000e6, period=100e-9):
    # Phases of 48 ns, each a ramp at its rate to 0.5 V on top of a fast kick common to all
    time = np.arange(0, len(rates) * period, 0.05e-9)
    vod, p2 = np.zeros_like(time), np.zeros_like(time)
    for index, rate in enumerate(rates):
        start = index * period + 50e-9
        inside = (time >= start) & (time < start + 48e-9)
        local = time[inside] - start
        ramp = np.sign(rate) * np.minimum(abs(rate) * local, 0.5) if rate else 0 * local
        vod[inside] = ramp + 0.05 * np.sin(np.pi * np.minimum(local, 1e-9) / 1e-9) * (local < 1e-9)
        p2[inside] = 1.2
    return time, vod, p2


@pytest.mark.parametrize("rates, expected", [
    ([0, 150e6, -100e6, 0], 150e6),
    ([0, -100e6, 150e6, 0], 150e6),
    ([0, 100e6, -150e6, 0], 150e6),
])
def test_slew_takes_the_largest_step_without_the_kick(rates, expected):
    from meas.clocks import phases
    time, vod, p2 = step_wave(rates)
    pairs = phases(time, p2, "p2")
    assert slew_rate(time, vod, pairs, [1, 2], 3, 10e-9) == pytest.approx(expected, rel=0.02)


def wake_wave(delay, settled=60e-6):
    # Release at 198.1 ns, then 100 ns cycles with a glitch of the tail current at every edge
    time = np.arange(0, 900e-9, 0.1e-9)
    pd = np.interp(time, [0, 198e-9, 198.2e-9, 1], [1.2, 1.2, 0, 0])
    starts = 200e-9 + np.arange(7) * 100e-9
    p1 = clock(time, [(start, start + 48e-9) for start in starts])
    p2 = clock(time, [(start + 50e-9, start + 98e-9) for start in starts])
    release = 198.1e-9
    tail = settled * (1 + 2 * np.exp(-(time - release) / (delay / np.log(20))))
    tail += 0.3 * settled * ((time % 50e-9) < 1e-9)
    tail[time < release] = 0
    return time, pd, p1, p2, tail


@pytest.mark.parametrize("delay", [150e-9, 240e-9])
def test_wake_delay(delay):
    time, pd, p1, p2, tail = wake_wave(delay)
    measured, settled = wake_delay(time, pd, p1, p2, tail)
    assert settled == pytest.approx(60e-6, rel=1e-3)
    # Reading once a phase leaves the straight-line entry within a few nanoseconds
    assert measured == pytest.approx(delay, abs=5e-9)


def test_wake_without_release_fails():
    time, pd, p1, p2, tail = wake_wave(150e-9)
    with pytest.raises(MeasError):
        wake_delay(time, np.full_like(pd, 1.2), p1, p2, tail)


def test_wake_that_never_settles_fails():
    time, pd, p1, p2, tail = wake_wave(150e-9)
    with pytest.raises(MeasError):
        wake_delay(time, pd, p1, p2, tail * (1 + 0.2 * np.sign(np.sin(np.pi * time / 100e-9))))


def test_stage_table_types_the_transient_edges(tmp_path):
    # Square clocks with edges at known times, and an input that steps once
    time = np.arange(0, 400e-9, 0.05e-9)
    p1 = ((time > 200.1e-9) & (time < 248.1e-9)).astype(float)
    p2 = ((time > 250.1e-9) & (time < 298.1e-9)).astype(float)
    pd = (time < 198.1e-9).astype(float)
    path = tmp_path / "stage.tbl"
    characterise.stage_table(path, time, p1, p2, pd, [(0.0, 0.0), (200e-9, 0.0), (201e-9, 0.25)], 1)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == ["0.000000000000e+00", "0", "0", "1", "1", "0"]
    changes = [(round(float(row[0]) * 1e9, 1), row[1], row[2], row[4], row[5]) for row in rows]
    assert (198.1, "0", "0", "0", "0") in changes
    assert (200.1, "1", "0", "0", "0") in changes
    assert (201.0, "1", "0", "0", "0.25") in changes
    assert (248.1, "0", "0", "0", "0.25") in changes
    assert (250.1, "0", "1", "0", "0.25") in changes
    assert (298.1, "0", "0", "0", "0.25") in changes
    assert [float(row[0]) for row in rows] == sorted(float(row[0]) for row in rows)
