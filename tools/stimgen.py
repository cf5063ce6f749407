#!/usr/bin/env python3
"""Stimulus typer: writes the clock, input, mode and power-down sources of each bench."""
import os
import sys

EDGE = 0.2e-9
GAP = 2e-9
RAMP = 1e-9
FULL = 0.25
FAST = 100e-9
SLOW = 400e-9
HELD = 1e-6
SLEEP = 5e-6
START = 200e-9
DIGITS = 4

# Phases run after each wake release, at least twice the latest recovery of each
# case at tt and ff_hot (phases 5, 4 and 10, as the wake testbench prints them)
WAKE_WINDOWS = (14, 12, 22)


class StimulusError(Exception):
    pass


class Sequence:
    # Start in power-down with the clocks stopped, as the stage is powered, unless told not to
    def __init__(self, mode=1, start=START):
        self.time = 0.0
        self.p1 = [(0.0, 0)]
        self.p2 = [(0.0, 0)]
        self.vid = [(0.0, 0.0)]
        self.pd = [(0.0, 1 if start else 0)]
        self.mode = [(0.0, mode)]
        if start:
            self.level("pd", start - GAP, 0)
            self.time = start

    def add(self, name, time, value):
        points = getattr(self, name)
        last_time, last_value = points[-1]
        if time == last_time and value == last_value:
            return
        if time <= last_time:
            raise StimulusError(f"{name}: point at {time * 1e9:.4f} ns does not follow {last_time * 1e9:.4f} ns")
        points.append((time, value))

    def cycle(self, vid, period=FAST, amplify=None):
        half = period / 2
        amplify = half if amplify is None else amplify
        start = self.time
        self.add("vid", start, self.vid[-1][1])
        self.add("vid", start + RAMP, vid)
        for time, value in ((start, 0), (start + EDGE, 1), (start + half - GAP, 1), (start + half - GAP + EDGE, 0)):
            self.add("p1", time, value)
        for time, value in ((start + half, 0), (start + half + EDGE, 1),
                            (start + half + amplify - GAP, 1), (start + half + amplify - GAP + EDGE, 0)):
            self.add("p2", time, value)
        self.time = start + half + amplify
        return start

    def alternate(self, count, period=FAST, first=FULL):
        for index in range(count):
            self.cycle(first if index % 2 == 0 else -first, period)
        return -first if count % 2 else first

    def held_pair(self, period=FAST):
        # Hold p2 high for exactly 1 us between its edges, which defines the settled value
        self.cycle(FULL, period, HELD + GAP)
        self.cycle(-FULL, period, HELD + GAP)

    def level(self, name, at, value):
        self.add(name, at, getattr(self, name)[-1][1])
        self.add(name, at + EDGE, value)


def pwl(name, points, scale):
    # Check the times as printed, since two points that print alike are one point to ngspice
    times = [f"{time * 1e9:.{DIGITS}f}n" for time, _ in points]
    for index in range(1, len(times)):
        if float(times[index][:-1]) <= float(times[index - 1][:-1]):
            raise StimulusError(f"{name}: time {times[index]} repeats or goes back after {times[index - 1]}")
    pairs = [f"{time} {scale(value)}" for time, (_, value) in zip(times, points)]
    return "\n".join("+ " + " ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4))


def write(name, seq, note, out_dir, held=False):
    logic = lambda v: "{vdd}" if v else "0"
    lines = [f"* {name} stimulus, typed by tools/stimgen.py, edit that file",
             f"* {note}", f"* ends at {seq.time * 1e9:.1f} ns"]

    # Give every DC value of a transient deck its time-zero level, because ngspice takes
    # the DC value for the transient's operating point. A deck that also runs an operating
    # point of its own sets the levels of the held state by the parameters held_p1,
    # held_p2 and held_pd.
    for source, node, points, scale, level in (("vp1s", "p1s", seq.p1, logic, "held_p1"),
                                               ("vp2s", "p2s", seq.p2, logic, "held_p2"),
                                               ("vpds", "pds", seq.pd, logic, "held_pd"),
                                               ("vmodes", "modes", seq.mode, logic, None),
                                               ("vids", "vid", seq.vid, lambda v: f"{v:g}", None)):
        start = f"{{vdd*{level}}}" if held and level else scale(points[0][1])
        lines.append(f"{source} {node} 0 dc {start} pwl(")
        lines.append(pwl(f"{name} {source}", points, scale) + " )")
    with open(os.path.join(out_dir, name + ".inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"stimgen: {name}: {seq.time * 1e6:.3f} us")


def changes(points):
    # Place each logic change at the middle of its edge
    found = [(0.0, points[0][1])]
    for (before_time, before), (time, value) in zip(points, points[1:]):
        if value != before:
            found.append(((before_time + time) / 2, value))
    return found


def level_at(changes_list, time):
    value = changes_list[0][1]
    for change_time, change_value in changes_list:
        if change_time > time:
            break
        value = change_value
    return value


def write_table(name, seq, note, out_dir):
    # Type the model's table from the same sequence, one row at each change point.
    # Times are printed to 0.1 ps, and checked as printed like the decks' sources.
    logic = {source: changes(getattr(seq, source)) for source in ("p1", "p2", "mode", "pd")}
    vid_times = [time for time, _ in seq.vid]
    vid_values = [value for _, value in seq.vid]
    times = sorted({time for series in logic.values() for time, _ in series} | set(vid_times) | {seq.time})
    printed = [f"{time * 1e9:.{DIGITS}f}e-9" for time in times]
    for index in range(1, len(printed)):
        if float(printed[index][:-3]) <= float(printed[index - 1][:-3]):
            raise StimulusError(f"{name} table: time {printed[index]} repeats or goes back after {printed[index - 1]}")
    lines = [f"# {name} stimulus table, typed by tools/stimgen.py, edit that file",
             f"# {note}", f"# ends at {seq.time * 1e9:.1f} ns", "# time_s p1 p2 mode pd vid"]
    for time, text in zip(times, printed):
        levels = " ".join(str(level_at(logic[source], time)) for source in ("p1", "p2", "mode", "pd"))
        vid = interpolate(vid_times, vid_values, time)
        lines.append(f"{text} {levels} {vid:.9g}")
    with open(os.path.join(out_dir, name + ".tbl"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"stimgen: {name}.tbl: {len(times)} rows")


def interpolate(times, values, time):
    for index in range(1, len(times)):
        if time <= times[index]:
            start, end = times[index - 1], times[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - start) / (end - start)
    return values[-1]


def transfer():
    # Each p1 resets the network, so two cycles a level give two settled samples of it
    seq = Sequence()
    seq.alternate(4)
    for vid in (-FULL, -FULL / 2, 0.0, FULL / 2, FULL):
        for _ in range(2):
            seq.cycle(vid)
    return seq, "fast mode, 200 ns of power-down, 4 alternating cycles, then five levels of 2 cycles each"


def settle(period):
    seq = Sequence(mode=1 if period == FAST else 0)
    seq.alternate(6, period)
    seq.held_pair(period)
    return seq, ("200 ns of power-down, alternating full scale, "
                 "then one amplification phase of each sign held 1 us")


def sleep(seq, sign, release, window, mode_change=False, length=None):
    # Sleep with the clocks running, in low-power mode first where the mode changes
    length = SLEEP if length is None else length
    period = FAST
    if mode_change:
        seq.level("mode", seq.time, 0)
        sign = seq.alternate(4, SLOW, sign)
        period = SLOW
    sleep_start = seq.time + 10e-9
    seq.level("pd", sleep_start, 1)
    lead = FAST / 2 - GAP if release == "p2" else FAST - GAP
    while seq.time + lead < sleep_start + length:
        if mode_change and seq.time > sleep_start + 1e-6 and period == SLOW:
            seq.level("mode", seq.time + 20e-9, 1)
            period = FAST
        seq.cycle(sign, period)
        sign = -sign

    # Release, and run the window counting the phase of the release as the first
    start = seq.cycle(sign, FAST)
    sign = -sign
    if release == "p2":
        seq.level("pd", start + FAST / 2 - GAP, 0)
        window -= 1
    else:
        seq.level("pd", seq.time - GAP, 0)
    return seq.alternate(window, FAST, sign)


def wake(windows, length=None):
    # One warm-up and one pair of held references serve every case in turn. The held
    # phases pull ctl2 off its level, so eight cycles settle it before the first sleep,
    # whose level the recovery is measured against.
    seq = Sequence()
    seq.alternate(8)
    seq.held_pair()
    sign = seq.alternate(8, first=FULL)
    cases = (("p2", False), ("p1", False), ("p2", True))
    for (release, mode_change), window in zip(cases, windows):
        sign = sleep(seq, sign, release, window, mode_change, length)
    sleep_us = (SLEEP if length is None else length) * 1e6
    notes = ["release 2 ns before p2 rises", "release 2 ns before p1 rises",
             "low-power mode at 2.5 MS/s before the sleep, mode and clock rate raised to fast while asleep, "
             "release 2 ns before p2 rises"]
    cases = "; ".join(f"{note}, {window} phases" for note, window in zip(notes, windows))
    return seq, (f"200 ns of power-down at the start, then fast mode, held references, and {len(windows)} "
                 f"cases of {sleep_us:g} us of power-down with clocks running: {cases}")


def startup(period):
    # Ramp the supply with pd low, so the stage starts from whatever the ramp leaves
    seq = Sequence(mode=1 if period == FAST else 0, start=0)
    count = 28 if period == FAST else 16
    seq.alternate(count, period)
    seq.held_pair(period)
    mode = "fast mode" if period == FAST else "low-power mode at 2.5 MS/s"
    return seq, f"{mode}, {count} alternating cycles from the supply ramp, then held references"


def steady(count, period, vid=FULL, pd=0):
    seq = Sequence(mode=1 if period == FAST else 0, start=0 if pd else START)
    if pd:
        seq.pd = [(0.0, 1)]
    if vid:
        seq.alternate(count, period, vid)
    else:
        for _ in range(count):
            seq.cycle(0.0, period)
    return seq


def main(out_dir):
    os.makedirs(out_dir, exist_ok=True)
    for name, (seq, note) in (("transfer", transfer()), ("settle_fast", settle(FAST)), ("settle_lp", settle(SLOW))):
        write(name, seq, note, out_dir)
        write_table(name, seq, note, out_dir)
    write("wake", *wake(WAKE_WINDOWS), out_dir)
    write("startup", *startup(FAST), out_dir)
    write("startup_lp", *startup(SLOW), out_dir)
    write("supply_fast", steady(30, FAST), "fast mode, 200 ns of power-down, alternating full scale", out_dir)
    write("supply_lp", steady(15, SLOW), "low-power mode, 200 ns of power-down, alternating full scale", out_dir)
    write("supply_pd", steady(30, FAST, pd=1), "power-down from the start, fast clocks running", out_dir)
    write("offset", steady(8, FAST, vid=0.0), "fast mode, 200 ns of power-down, zero input", out_dir)
    write("loop_fast", steady(20, FAST, vid=0.0),
          "fast mode, 200 ns of power-down, zero input, for the operating-point comparison", out_dir, held=True)
    write("loop_lp", steady(12, SLOW, vid=0.0),
          "low-power mode, 200 ns of power-down, zero input, for the operating-point comparison", out_dir, held=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "benches/stim")
    except StimulusError as error:
        sys.exit(f"stimgen: {error}")
