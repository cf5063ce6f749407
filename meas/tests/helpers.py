# Test helpers

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NS = 1e-9
VDD = 1.2
EDGE = 0.2e-9
STEP = 0.2e-9


def write_wave(path, scale, columns):
    names, data = [scale[0]], [np.asarray(scale[1], dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(data), fmt="%.10e")


def run(module, folder, *args, temp="27", extra_env=None):
    env = dict(os.environ)
    env.update({
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
        "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1",
    })
    if temp is None:
        env.pop("SIGNOFF_TEMP", None)
    else:
        env["SIGNOFF_TEMP"] = temp
    env.update(extra_env or {})
    result = subprocess.run([sys.executable, "-m", f"meas.{module}", *map(str, args)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    result.figures = figures(result.stdout)
    return result


def figures(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                found[fields[0]] = float(fields[2])
            except ValueError:
                pass
    return found


def clock(time, intervals):
    points, levels = [time[0]], [0.0]
    for start, end in intervals:
        points += [start, start + EDGE, end, end + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
    points.append(max(time[-1], points[-1] + EDGE))
    levels.append(0.0)
    return np.interp(time, points, levels)


class Timeline:
    # Build p1 and p2 with a 2 ns gap, each phase given by its p1 and p2 lengths
    def __init__(self, lengths, tail=20e-9):
        self.p1_intervals, self.p2_intervals = [], []
        start = 0.0
        for p1_length, p2_length in lengths:
            self.p1_intervals.append((start, start + p1_length))
            p2_start = start + p1_length + 2 * NS
            self.p2_intervals.append((p2_start, p2_start + p2_length))
            start = p2_start + p2_length + 2 * NS
        self.time = np.arange(int(round((start + tail) / STEP)) + 1) * STEP
        self.p1 = clock(self.time, self.p1_intervals)
        self.p2 = clock(self.time, self.p2_intervals)

    # Give each phase by its clock crossings, half an edge after the interval bounds
    def p2_phase(self, index):
        start, end = self.p2_intervals[index]
        return start + EDGE / 2, end + EDGE / 2

    def p1_phase(self, index):
        start, end = self.p1_intervals[index]
        return start + EDGE / 2, end + EDGE / 2

    def within(self, bounds):
        return (self.time >= bounds[0]) & (self.time <= bounds[1])


def fast(count):
    return [(48 * NS, 48 * NS)] * count


def held():
    return [(48 * NS, 1000 * NS)]
