# Clock generator block checks

import os

import numpy as np

from meas.clocks import NS
from meas.runner import env_number, figure, main, progress, run_dir
from meas.wavefile import MeasError, WaveFile

TOOL = "clkgen"
SETTLE = 10 * NS

SWITCH_LINES = ["p1e", "p1eb", "p1d", "p1db", "p2d", "p2db", "cmr", "cmrb", "cmx", "cmxb"]
OFF_LOW = ["p1e", "p1d", "p2d", "cmr"]
OFF_HIGH = ["p1eb", "p1db", "p2db", "cmx"]

# nodes that a clock edge reaches, quiet while asleep
CLOCKED = SWITCH_LINES + ["xdut.p1en", "xdut.p2en", "xdut.p1gb", "xdut.p1g", "xdut.p2gb", "xdut.p2g",
                          "xdut.p1late", "xdut.p1dn", "xdut.clkcount", "xdut.run1", "xdut.hold2",
                          "xdut.run3", "xdut.hold4", "xdut.run5", "xdut.hold6", "xdut.cmrn", "xdut.cmxoff",
                          "xdut.cmxon", "xdut.modeck1", "xdut.modeck2"]
OTHERS = ["p1", "pd", "mode", "modeq", "pda"]


def crossings(time, wave, level):
    above = wave > level
    found = []
    for index in (np.nonzero(~above[:-1] & above[1:])[0], np.nonzero(above[:-1] & ~above[1:])[0]):
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def first_after(times, start):
    later = times[times > start]
    if not later.size:
        raise MeasError(f"no edge after {start / NS:.3f} ns")
    return float(later[0])


def last_before(times, end):
    earlier = times[times < end]
    return float(earlier[-1]) if earlier.size else None


def shortest_gap(pairs, what):
    # Pair each closing edge with the last opening edge before it
    gaps = []
    for closing, opening in pairs:
        for at in closing:
            before = last_before(opening, at)
            if before is not None:
                gaps.append(at - before)
    if not gaps:
        raise MeasError(f"no {what} edges follow each other")
    return min(gaps)


def average(time, wave, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasError(f"fewer than two points between {start / NS:.1f} and {stop / NS:.1f} ns")
    return float(np.trapezoid(wave[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def sleep_windows(time, pd, half):
    entries, releases = crossings(time, pd, half)
    starts = np.concatenate(([time[0]], entries)) if pd[0] > half else entries
    if starts.size != releases.size or releases.size < 2 or np.any(releases <= starts):
        raise MeasError(f"pd must start high or rise before each of at least two falls, "
                        f"found {entries.size} rises and {releases.size} falls")
    return entries, releases, list(zip(starts, releases))


def shortest_pulse(rise, fall, names, entries):
    # Leave out the pulses that a pd entry cuts short
    widths = []
    for name in names:
        marks = np.sort(np.concatenate((rise[name], fall[name])))
        for begin, end in zip(marks[:-1], marks[1:]):
            if not any(start <= end <= start + SETTLE for start in entries):
                widths.append(end - begin)
    if not widths:
        raise MeasError(f"no whole pulse on {', '.join(names)}")
    return min(widths)


def measure(argv):
    if argv:
        raise MeasError(f"unexpected arguments {' '.join(argv)}")
    vdd = env_number("SIGNOFF_VDD")
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd

    wave = WaveFile(os.path.join(run_dir(), "clkgen.txt"))
    time = wave.axis("time")
    lines = {name: wave.real(name) for name in CLOCKED + OTHERS + ["pdab", "modeqb"]}
    current = wave.real("i(vidd)")
    progress(TOOL, f"read {time.size} points up to {time[-1] * 1e6:.3f} us")

    rise, fall = {}, {}
    for name, values in lines.items():
        rise[name], fall[name] = crossings(time, values, half)
    entries, releases, asleep = sleep_windows(time, lines["pd"], half)
    progress(TOOL, f"{len(asleep)} sleep windows")

    def awake(at):
        return all(not (start <= at <= stop) for start, stop in asleep)

    # Measure the lag of the late p1 behind the early p1
    lags = [first_after(fall["p1d"], at) - at for at in fall["p1e"] if awake(at)]
    lags += [first_after(rise["p1db"], at) - at for at in rise["p1eb"] if awake(at)]
    if not lags:
        raise MeasError("no p1e edge while awake")
    figure("p1e_to_p1d_ns", min(lags) / NS)

    # Measure the gaps between p1 and p2 switches
    figure("phase_gap_ns", shortest_gap([(rise["p2d"], fall["p1d"]), (fall["p2db"], rise["p1db"]),
                                         (rise["p1e"], fall["p2d"]), (rise["p1d"], fall["p2d"]),
                                         (fall["p1eb"], rise["p2db"])], "p1 and p2 switch") / NS)

    # Measure the gaps between the refresh and sharing switches
    figure("cm_gap_ns", shortest_gap([(rise["cmr"], fall["cmx"]), (rise["cmx"], fall["cmr"])],
                                     "refresh and sharing") / NS)

    # Time the refresh hold after each release
    for number, release in enumerate(releases, 1):
        figure(f"hold{number}_ns", (first_after(rise["cmr"], release) - release) / NS)
        figure(f"cmx_hold{number}_ns", (first_after(fall["cmx"], release) - release) / NS)

    figure("cm_min_pulse_ns", shortest_pulse(rise, fall, ("cmr", "cmrb", "cmx", "cmxb"), entries) / NS)
    figure("phase_min_pulse_ns", shortest_pulse(rise, fall, ("p1e", "p1eb", "p1d", "p1db", "p2d", "p2db"),
                                                entries) / NS)

    # Allow one edge on each switch line as pd is entered
    glitches = 0
    for entry in entries:
        for name in SWITCH_LINES:
            count = int(((entry <= rise[name]) & (rise[name] <= entry + SETTLE)).sum())
            count += int(((entry <= fall[name]) & (fall[name] <= entry + SETTLE)).sum())
            glitches += max(0, count - 1)
    figure("entry_glitches", glitches)

    # Count edges and swing while asleep, clocks running
    edge_count, p1e_edges, swing = 0, 0, 0.0
    for start, stop in asleep:
        begin = max(start + SETTLE, time[0] + 5 * NS)
        keep = (time > begin) & (time < stop)
        for name in CLOCKED:
            swing = max(swing, float(np.ptp(lines[name][keep])))
            count = int(((begin < rise[name]) & (rise[name] < stop)).sum())
            count += int(((begin < fall[name]) & (fall[name] < stop)).sum())
            edge_count += count
            if name == "p1e":
                p1e_edges += count
    figure("p1e_edges_pd", p1e_edges)
    figure("edges_pd", edge_count)
    figure("pd_swing_mv", swing / 1e-3)

    # Check switch and bias states while asleep and through each hold
    errors = 0
    for start, stop in asleep:
        keep = (time > max(start + SETTLE, time[0] + 5 * NS)) & (time < stop)
        errors += sum(int((lines[name][keep] > low).sum()) for name in OFF_LOW)
        errors += sum(int((lines[name][keep] < high).sum()) for name in OFF_HIGH + ["pda"])
    for release in releases:
        keep = (time > release) & (time < first_after(rise["cmr"], release) - NS)
        errors += int((lines["cmr"][keep] > low).sum())
        keep = (time > release) & (time < first_after(fall["cmx"], release) - NS)
        errors += int((lines["cmx"][keep] < high).sum())
    figure("state_errors", errors)

    # Follow mode at each release and through a change while running
    for number, release in enumerate(releases, 1):
        index = min(int(np.searchsorted(time, release)), time.size - 1)
        figure(f"modeq_release{number}", float(lines["modeq"][index] > half))
    change = last_before(rise["mode"], time[-1])
    if change is None:
        raise MeasError("mode never rises")
    landed = first_after(rise["modeq"], change)
    p1_rises = rise["p1"]
    figure("modeq_p1_edges", float(((p1_rises > change) & (p1_rises < landed)).sum()))
    before = last_before(p1_rises, landed)
    if before is None:
        raise MeasError("no p1 edge before modeq rises")
    figure("modeq_lag_ns", (landed - before) / NS)

    # Check the bias gate order at entry and release
    delays, margins = [], []
    for entry in entries:
        bias_off = first_after(rise["pda"], entry)
        delays.append(bias_off - entry)
        keep = (time > entry) & (time < bias_off)
        busy = np.zeros(int(keep.sum()), dtype=bool)
        for name in OFF_LOW:
            busy |= lines[name][keep] > low
        for name in OFF_HIGH:
            busy |= lines[name][keep] < high
        settled = float(time[keep][busy][-1]) if busy.any() else entry
        margins.append(bias_off - settled)
    if not delays:
        raise MeasError("pd never rises while the clocks run")
    figure("pda_delay_ns", min(delays) / NS)
    figure("pda_margin_ns", min(margins) / NS)
    figure("pda_release_ns", max(first_after(fall["pda"], at) - at for at in releases) / NS)

    # Average the supply current, asleep and at 10 MS/s
    sleeping = [average(time, current, stop - 210 * NS, stop - SETTLE) for start, stop in asleep[:2]]
    figure("idd_pd_ua", max(sleeping) / 1e-6)
    figure("idd_fast_ua", average(time, current, 1000 * NS, 1200 * NS) / 1e-6)


if __name__ == "__main__":
    main(TOOL, measure)
