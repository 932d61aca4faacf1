"""runt post script: how far each start-up runt moves the ripple counter's count.

runt.dat (the runt deck, wrdata with wr_singlescale and wr_vecnames): time, v(clk), q0..q3.
CLK_RAW comes in groups, each two normal pulses and at most one runt, with a quiet low gap after
each. A group starts at a rise of CLK_RAW through VDD / 2 after at least QUIET of low; the
count Q3..Q0 is read READ_BEFORE ahead of each group's start and at the end of the run, when
the ripple has settled. The first and last groups are controls with no runt.
  step of a group   its count change (modulo 16) less its two normal pulses: the count change
                    that the runt made, each normal pulse taken as one count. -1: the runt and
                    the normal pulse after it were both missed (the low time between them is
                    short), which moves the count less, never more
  runt_max_step     the largest step of any group with a runt (at most 1 is the aim)
  runt_bad          groups in which a pulse moved the count by more than one (a step over 1),
                    a control whose step is not 0, or in which a later bit was corrupted: a bit
                    Qi (i > 0) that did not toggle once for each fall of Q(i-1), bit 0 toggling
                    other than the count says, or a bit read between 10% and 90% of VDD
"""
import os

import numpy as np

from measure import MeasureError, column, crossings, load_wrdata, report

BITS = 4
NORMAL = 2             # normal pulses in each group
QUIET = 1e-9           # low time before a group's first rise
READ_BEFORE = 0.2e-9   # the count is read this long before each group starts


def read_count(t, qs, at, vdd):
    """(count, settled) with every bit read at time at."""
    v = [float(np.interp(at, t, q)) for q in qs]
    settled = all(x < 0.1 * vdd or x > 0.9 * vdd for x in v)
    return sum((x > vdd / 2) << i for i, x in enumerate(v)), settled


def ripple_ok(t, qs, a, b, vdd, change):
    """True if from a to b each bit Qi (i > 0) toggles once for each fall of Q(i-1), and bit 0
    toggles as often as the count change says (modulo 2 ** BITS)."""
    def cross(q, edge):
        c = crossings(t, q, vdd / 2, edge)
        return int(np.count_nonzero((c > a) & (c <= b)))
    if cross(qs[0], "both") % 2 ** BITS != change:
        return False
    return all(cross(qs[i], "both") == cross(qs[i - 1], "fall") for i in range(1, BITS))


def group_starts(t, clk, vdd):
    """Rises of CLK_RAW through VDD / 2 after at least QUIET below it."""
    up = crossings(t, clk, vdd / 2, "rise")
    down = crossings(t, clk, vdd / 2, "fall")
    starts = []
    for r in up:
        before = down[down < r]
        if len(before) == 0 or r - before[-1] >= QUIET:
            starts.append(r)
    if len(starts) < 3:
        raise MeasureError(f"{len(starts)} groups of CLK_RAW pulses found (at least 3 needed)")
    return np.array(starts)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "runt.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = load_wrdata(path)
    t, clk = column(d, "time", path), column(d, "v(clk)", path)
    qs = [column(d, f"q{i}", path) for i in range(BITS)]
    starts = group_starts(t, clk, vdd)
    if t[-1] - starts[-1] < QUIET:
        raise MeasureError("the run ends less than 1 ns after the last group starts")
    at = list(starts - READ_BEFORE) + [t[-1]]
    reads = [read_count(t, qs, x, vdd) for x in at]
    steps, bad = [], 0
    for g, ((before, ok0), (after, ok1)) in enumerate(zip(reads[:-1], reads[1:])):
        change = (after - before) % 2 ** BITS
        step = change - NORMAL
        control = g in (0, len(starts) - 1)
        ripple = ripple_ok(t, qs, at[g], at[g + 1], vdd, change)
        good = ok0 and ok1 and ripple and (step == 0 if control else step <= 1)
        if not control:
            steps.append(step)
        if not good:
            bad += 1
            print(f"# group {g} at {starts[g] * 1e9:.3f} ns: count {before} -> {after}, step {step}"
                  f"{'' if ok0 and ok1 else ', a bit not settled'}"
                  f"{'' if ripple else ', ripple broken'}{' (control)' if control else ''}")
    print(f"# {len(steps)} runts: steps -1 / 0 / 1: "
          f"{steps.count(-1)} / {steps.count(0)} / {steps.count(1)}")
    print(f"runt_max_step = {max(steps)}")
    print(f"runt_bad = {bad}")


if __name__ == "__main__":
    report(main)
