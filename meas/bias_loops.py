# Bias loop margins

import os

import numpy as np

from meas.loop import margin, probe_margin
from meas.runner import figure, main, progress, run_dir
from meas.wavefile import MeasError, WaveFile

TOOL = "bias_loops"
SERVO_LOOPS = ["vb1_fast", "vb1_lp"]
FOLLOWER_FILE = "vcmi.txt"


def follower_margin(folder, file_name):
    # The follower's source is a one-port, so Tian's T is zero there. Read Middlebrook's
    # voltage ratio T = -v(a)/v(b) instead, which is gm times the load impedance.
    wave = WaveFile(os.path.join(folder, file_name))
    frequency = wave.axis("frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasError(f"{file_name}: frequencies are not positive and rising")
    va, vb = wave.phasor("va"), wave.phasor("vb")
    if np.max(np.abs(vb - va - 1)) > 1e-3 + 1e-6 * np.max(np.abs(vb)):
        raise MeasError(f"{file_name} does not have v(b) - v(a) = 1, check the Vinj polarity")
    if np.any(vb == 0):
        raise MeasError(f"{file_name}: v(b) is 0 at some frequency")
    pm, crossing = margin(frequency, -va / vb, file_name)
    progress(TOOL, f"{file_name} crosses unity at {crossing / 1e6:.2f} MHz, margin {pm:.1f} deg")
    return pm, crossing


def measure(argv):
    if argv:
        raise MeasError(f"unexpected arguments {' '.join(argv)}")
    folder = run_dir()
    errors = []

    # Print every figure that can be computed before failing on the rest
    steps = [(name, name, probe_margin) for name in SERVO_LOOPS]
    steps.append((FOLLOWER_FILE, "vcmi", follower_margin))
    for file_name, name, method in steps:
        try:
            pm, crossing = method(folder, file_name)
        except MeasError as error:
            errors.append(str(error))
            continue
        figure(f"{name}_pm_deg", pm)
        figure(f"{name}_ugf_mhz", crossing / 1e6)

    if errors:
        raise MeasError("; ".join(errors))


if __name__ == "__main__":
    main(TOOL, measure)
