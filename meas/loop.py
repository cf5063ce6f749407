# Loop margins by Tian's method

import math
import os

import numpy as np

from meas.runner import figure, main, progress, run_dir
from meas.wavefile import MeasError, WaveFile, read_values

TOOL = "loop"
OP_LIMIT_MV = 5.0
# Open-switch leakage at 125 C lifts the phase of T by up to 90 deg at the lowest frequency,
# so only a phase near 180 deg (positive feedback or a reversed probe) is rejected
DC_PHASE_LIMIT_DEG = 120.0


def return_ratio(va1, vb1, i1, va2, vb2, i2):
    # Vinj sits in the break with + at b (amplifier input) and - at a (feedback network output),
    # so v(b) = v(a) + Vinj, and Iinj pushes 1 A into a. i1 and i2 are i(Vinj), flowing from b
    # through the source into a. Run 1 has Vinj = 1 and Iinj = 0, run 2 has Vinj = 0 and Iinj = 1.
    # This gives T = (y12 + y21)/(y11 + y22) of the network seen from the break, which is
    # gm/(Ya + Yb) for a unilateral loop, so negative feedback reads large and positive at DC.

    # Check both runs against that placement
    if np.max(np.abs(vb1 - va1 - 1)) > 1e-3 + 1e-6 * np.max(np.abs(vb1)):
        raise MeasError("run 1 does not have v(b) - v(a) = 1, check the Vinj polarity and the run order")
    if np.max(np.abs(vb2 - va2)) > 1e-6 * np.max(np.abs(vb2)) + 1e-12:
        raise MeasError("run 2 does not have v(b) = v(a), check that Vinj is off in the second run")

    cross = 2 * (i1 * vb2 - vb1 * i2) - vb1 + i2
    if np.any(cross == 0):
        raise MeasError("return ratio is undefined at some frequency")
    return -(cross + 1) / cross


def margin(frequency, ratio, name):
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if abs(phase[0]) > DC_PHASE_LIMIT_DEG:
        raise MeasError(f"{name}: phase of T is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, "
                        "near 180 means positive feedback or a reversed probe")
    if magnitude[0] <= 1:
        raise MeasError(f"{name}: |T| is {magnitude[0]:.3g} at the lowest frequency, below 1")

    # Interpolate the first fall of |T| through 1 on log scales
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasError(f"{name}: |T| never falls through 1 up to {frequency[-1]:.3g} Hz")
    k = below[0] - 1
    fraction = -math.log(magnitude[k]) / (math.log(magnitude[k + 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(frequency[k]) + fraction * math.log(frequency[k + 1] / frequency[k]))
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return 180 + phase_at, crossing


def probe_margin(folder, name):
    # Each loop is written as two files, one for the voltage and one for the current injection
    runs, frequency = [], None
    for run in ("v", "i"):
        file_name = f"{name}_{run}.txt"
        wave = WaveFile(os.path.join(folder, file_name))
        axis = wave.axis("frequency")
        if np.any(axis <= 0) or np.any(np.diff(axis) <= 0):
            raise MeasError(f"{file_name}: frequencies are not positive and rising")
        if frequency is not None and (axis.size != frequency.size or np.any(axis != frequency)):
            raise MeasError(f"{name}_v.txt and {file_name} have different frequencies")
        frequency = axis
        runs += [wave.phasor(vector) for vector in ("va", "vb", "iv")]
    pm, crossing = margin(frequency, return_ratio(*runs), name)
    progress(TOOL, f"{name} crosses unity at {crossing / 1e6:.2f} MHz, margin {pm:.1f} deg")
    return pm, crossing


def open_loop_gain(folder):
    wave = WaveFile(os.path.join(folder, "loop_ol.txt"))
    wave.axis("frequency")
    vout, vgate = wave.phasor("vout")[0], wave.phasor("vgate")[0]
    if vgate == 0 or vout == 0:
        raise MeasError("loop_ol.txt: vout or vgate is 0 at the lowest frequency")
    return 20 * math.log10(abs(vout / vgate))


def operating_point_difference(folder, op_file, tran_file):
    ac = read_values(os.path.join(folder, op_file))
    transient = read_values(os.path.join(folder, tran_file))
    missing = sorted(set(ac) ^ set(transient))
    if missing:
        raise MeasError(f"nodes not in both {op_file} and {tran_file}: {', '.join(missing)}")
    worst = max(ac, key=lambda name: abs(ac[name] - transient[name]))
    progress(TOOL, f"{op_file}: {len(ac)} operating-point nodes compared, largest difference at {worst}")
    return abs(ac[worst] - transient[worst]) * 1e3


def measure(argv):
    if argv:
        raise MeasError(f"unexpected arguments {' '.join(argv)}")
    folder = run_dir()
    errors = []

    # Print every figure that can be computed before failing on the rest
    steps = [
        ("loop_dm", ("pm_deg", "ugf_mhz")),
        ("loop_cm1", ("cm1_pm_deg", "cm1_ugf_mhz")),
        ("loop_cm2", ("cm2_pm_deg", "cm2_ugf_mhz")),
        ("loop_cm1_p1", ("cm1_pm_p1_deg", "cm1_ugf_p1_mhz")),
        ("loop_cm2_p1", ("cm2_pm_p1_deg", "cm2_ugf_p1_mhz")),
    ]
    for file_name, (pm_name, ugf_name) in steps:
        try:
            pm, crossing = probe_margin(folder, file_name)
        except MeasError as error:
            errors.append(str(error))
            continue
        figure(pm_name, pm)
        figure(ugf_name, crossing / 1e6)
    try:
        figure("gain_db", open_loop_gain(folder))
    except MeasError as error:
        errors.append(str(error))
    # Compare each held operating point with the transient at the end of its phase
    for name, op_file, tran_file in (("op_diff_mv", "loop_op.txt", "loop_tran.txt"),
                                     ("op_diff_p1_mv", "loop_op_p1.txt", "loop_tran_p1.txt")):
        try:
            op_diff = operating_point_difference(folder, op_file, tran_file)
        except MeasError as error:
            errors.append(str(error))
            continue
        figure(name, op_diff)
        if op_diff > OP_LIMIT_MV:
            errors.append(f"{op_file}: operating point is {op_diff:.2f} mV from the transient, above {OP_LIMIT_MV:g} mV")

    if errors:
        raise MeasError("; ".join(errors))


if __name__ == "__main__":
    main(TOOL, measure)
