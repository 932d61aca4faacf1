"""settle post script: the slowest bias node's settling time from the supply edge.

settle.dat (the settle deck; or the file named as the first argument, as the bias block's
bias_settle deck writes), wrdata with wr_singlescale and wr_vecnames: time, then one column per
bias node. The supply edge starts at t = 0; each node settles to 1% of its final value.
"""
import os
import sys

from measure import MeasureError, load_wrdata, report, settle_time


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "settle.dat"
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    d = load_wrdata(path)
    t = d.pop("time", None)
    if t is None or not d:
        raise MeasureError(f"{path} needs a time column and at least one node")
    times = {}
    for name, v in d.items():
        try:
            times[name] = settle_time(t, v, 0.0, 0.01)
        except MeasureError as e:
            raise MeasureError(f"{name}: {e}") from e
    slowest = max(times, key=times.get)
    print(f"settle_ns = {times[slowest] * 1e9:.2f}")
    print(f"# slowest_node {slowest}")


if __name__ == "__main__":
    report(main)
