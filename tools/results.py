"""Writes the table of results from the last sign-off run (generator of the table between the
"results" markers of the README and the datasheet; run by `make results` after `signoff run
signoff/lawsaw.toml`).

    python3 tools/results.py [--runs DIR] [--schematic SDIR] [FILE ...]

DIR is the sign-off run's spec folder (default build/signoff/lawsaw/spec, or that folder in a clone
where CI ran); the table is written between the results markers of each FILE (the README, the
datasheet), or printed when none is given. With --schematic SDIR (the spec folder of
`signoff sim signoff/lawsaw.toml loopgain --samples 30 --schematic`, which `make schematic-loop`
keeps in build/schematic-loop), each loop row's cell also gives the schematic's figure beside the
extracted one.

For each row of signoff/lawsaw.toml and its included limits it reads the figures that each run of
the row's bench printed (run.log, post.log or command.log under build/signoff/lawsaw/spec/BENCH/RUN/), and
gives per corner the worst over that corner's runs (mismatch samples too): the least for a row
with a lower limit, the greatest for one with an upper limit, and the range for a row with both. A run that printed no value for the
figure is shown as "no value" with the first error line of its logs. Nothing here judges a row:
the verdicts are signoff's.

A row's runs at a corner are signoff's folders RUN = CORNER and CORNER_sample_N; for a row with
`at` (the loop rows: at = {vdd = [1.08, 1.32]}) each combination of its conditions has its own
folders, CORNER_vdd_1.08 and CORNER_vdd_1.08_sample_N (signoff's name of the run with the
characters other than letters, digits and . + - made _), and the cell gives each combination's
worst apart: "1.08 V: ...; 1.32 V: ...".
"""
import itertools
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "signoff", "lawsaw", "spec")   # default of --runs DIR
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def config():
    cfg = {}
    for name in ("lawsaw.limits.toml", "lawsaw.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as fh:
            part = tomllib.load(fh)
        for key, value in part.items():
            cfg[key] = cfg.get(key, []) + value if isinstance(value, list) else value
    return cfg


def rows():
    return config()["spec"]


def corners():
    """The lock's corners in its order: the five signed-off ones, then those that only the loop
    rows hold (every other row's cells there read "-")."""
    return [c["name"] for c in config()["corner"]]


def figures(folder):
    found, error = {}, None
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        for line in open(path, errors="replace"):
            m = FIGURE.match(line)
            if m:
                found[m.group(1)] = float(m.group(2))
            elif error is None and re.search(r"error", line, re.I):
                error = line.strip()[:80]
    return found, error


def conditions(row):
    """The row's combinations of its `at` conditions: [(folder suffix, label)], [("", "")] without."""
    at = row.get("at", {})
    keys = list(at)
    values = [v if isinstance(v, list) else [v] for v in at.values()]
    unit = {"vdd": " V", "temp": " C"}
    out = []
    for combo in itertools.product(*values):
        suffix = "".join(f"_{k}_{v}" for k, v in zip(keys, combo))
        label = ", ".join(f"{v}{unit[k]}" if k in unit else f"{k}={v}" for k, v in zip(keys, combo))
        out.append((re.sub(r"[^\w.+-]", "_", suffix), label))
    return out or [("", "")]


def cell(runs_dir, row, corner, suffix=""):
    """The worst of the row's runs at the corner under one combination of conditions (suffix)."""
    bench, name = row["figure"].split(".", 1)
    folder = os.path.join(runs_dir, bench)
    if not os.path.isdir(folder):
        return "not run"
    base = corner + suffix
    runs = [d for d in os.listdir(folder) if d == base or d.startswith(base + "_sample_")]
    if not runs:
        return "-"
    values, errors = [], []
    for run in runs:
        found, error = figures(os.path.join(folder, run))
        if name in found:
            values.append(found[name])
        else:
            errors.append(error or "no value printed")
    if not values:
        text = ""
    elif "min" in row and "max" in row and len(values) > 1:
        text = f"{min(values):.4g} to {max(values):.4g} ({len(values)} runs)"
    else:
        text = f"{(min if 'min' in row else max)(values):.4g}"
        if len(values) > 1:
            text += f" (worst of {len(values)})"
    if errors:
        text += f" no value in {len(errors)} of {len(runs)} runs: {errors[0]}"
    return text.strip()


def row_cell(runs_dir, schem_dir, row, corner):
    """The table's cell: each combination of the row's conditions, with the schematic's beside."""
    parts = []
    for suffix, label in conditions(row):
        text = cell(runs_dir, row, corner, suffix)
        if schem_dir and row["figure"].startswith("loopgain."):
            text += f"; schematic {cell(schem_dir, row, corner, suffix)}"
        parts.append(f"{label}: {text}" if label else text)
    text = " / ".join(parts)
    if "corners" in row and corner not in row["corners"]:
        text += " (no limit at this corner)"
    return text


def main():
    runs_dir, schem_dir, args = RUNS, None, sys.argv[1:]
    while args[:1] in (["--runs"], ["--schematic"]):
        if args[0] == "--runs":
            runs_dir = args[1]
        else:
            schem_dir = args[1]
        args = args[2:]
    if not os.path.isdir(runs_dir):
        sys.exit(f"no sign-off run in {runs_dir}")
    names = corners()
    out = ["| row | bench.figure | limit | unit | " + " | ".join(names) + " |",
           "|---|---|---|---|" + "---|" * len(names)]
    for row in rows():
        limit = " and ".join(f"{k} {row[k]}" for k in ("min", "max") if k in row)
        if row.get("stretch"):
            limit += " (stretch)"
        cells = [row_cell(runs_dir, schem_dir, row, c).replace("|", "/") for c in names]
        out.append(f"| {row['name']} | {row['figure']} | {limit} | {row.get('unit', '')} | "
                   + " | ".join(cells) + " |")
    table = "\n".join(out)
    begin, end = "<!-- results: begin -->", "<!-- results: end -->"
    for path in args:                          # write into each file between the markers
        text = open(path).read()
        if begin not in text or end not in text:
            sys.exit(f"{path} has no results markers")
        head, rest = text.split(begin, 1)
        tail = rest.split(end, 1)[1]
        open(path, "w").write(f"{head}{begin}\n{table}\n{end}{tail}")
    if not args:
        print(table)


if __name__ == "__main__":
    main()
