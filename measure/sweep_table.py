# ==========================================================================
#  sweep_table.py   gathers the capture sweep into one table
# ==========================================================================
"""Writes one CSV row for each word of each sweep run, and one row for a run that gave no figures.

Usage: python3 -m measure.sweep_table RUN_FOLDER TABLE [COMMIT] [--keep]
RUN_FOLDER is the output of `signoff sim benches/sweep.toml ...`, which holds spec/BENCH/CORNER.
Every row names the commit of its run, and the header names each run folder from the project's root
(from the build folder, for a run made in another clone). With --keep, the rows of TABLE from runs (a bench at a
corner) that RUN_FOLDER does not hold stay in the table, with their commits and the header line
that names their run folder.
"""

import csv
import re
import sys
from pathlib import Path

COLUMNS = ["bench", "corner", "word", "event_ns", "phase_ns", "count", "stored", "error", "read_errors", "result",
           "commit"]
ROOT = Path(__file__).resolve().parent.parent
SOURCE = "# {runs}: measure/sweep_table.py from {source} (commit {commit})"
PER_WORD = ["event_ns", "phase_ns", "count", "stored", "error"]


class TableError(Exception):
    pass


def figures_of(text):
    """The `name = number` lines of a post log."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise TableError(f"unparsed figure line: {line!r}") from error
    return figures


def reason_of(folder):
    """The first line that says why a run gave no figures."""
    for name in ("post.log", "run.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if any(word in line.lower() for word in ("error", "failed", "too small", "abort")):
                    return line.strip()[:160]
    return "no figures and no error line"


def rows_of(folder):
    bench, corner = folder.parent.name, folder.name
    post = folder / "post.log"
    figures = figures_of(post.read_text()) if post.is_file() else {}
    if not all(f"word{word}_{name}" in figures for word in range(16) for name in PER_WORD):
        return [{"bench": bench, "corner": corner, "result": "failed: " + reason_of(folder)}]
    rows = []
    for word in range(16):
        row = {"bench": bench, "corner": corner, "word": word,
               "read_errors": int(figures["read_errors"])}
        for name in PER_WORD:
            value = figures[f"word{word}_{name}"]
            row[name] = int(value) if name in ("count", "stored", "error") else f"{value:.3f}"
        row["result"] = "within one count" if abs(row["error"]) <= 1 else "wrong"
        rows.append(row)
    return rows


def gather(run_folder):
    spec = Path(run_folder) / "spec"
    folders = sorted(path for path in spec.glob("sweep_*/*") if path.is_dir())
    if not folders:
        raise TableError(f"no sweep runs under {spec}")
    return [row for folder in folders for row in rows_of(folder)]


def run_key(row):
    return f"{row['bench']}/{row['corner']}"


def relative(folder):
    """A run folder named from the project's root; one in another clone from its build folder."""
    path = Path(folder)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        if "build" not in path.parts:
            raise TableError(f"run folder {folder} lies outside any build folder") from None
        return Path(*path.parts[path.parts.index("build"):]).as_posix()


def source_line(runs, source, commit):
    return SOURCE.format(runs=" ".join(sorted(runs)), source=relative(source), commit=commit)


def kept_rows(table, runs):
    """Rows of an earlier table from runs other than the given ones, and the lines naming their runs.

    A run is a bench at a corner. A table written before rows named their commit gives its run
    folder and commit in its first line.
    """
    lines = Path(table).read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    kept = [row for row in csv.DictReader(line for line in lines if not line.startswith("#"))
            if run_key(row) not in runs]
    kept_runs = {run_key(row) for row in kept}
    sources, listed = [], set()
    for line in comments:
        match = re.match(r"# ((?:\S+/\S+ ?)+): (measure/sweep_table\.py from .*)$", line)
        if match:
            remaining = [run for run in match[1].split() if run in kept_runs]
            named = re.match(r"measure/sweep_table\.py from (.*) \(commit (\w+)\)$", match[2])
            if remaining and named:
                sources.append(source_line(remaining, named[1], named[2]))
                listed |= set(remaining)
            elif remaining:
                raise TableError(f"unparsed run line: {line!r}")
    old = re.match(r"# Written by measure/sweep_table.py from (.*) \(commit (\w+)\)", comments[0] if comments else "")
    if old:
        unlisted = kept_runs - listed
        if unlisted:
            sources.append(source_line(unlisted, old[1], old[2]))
            listed |= unlisted
        for row in kept:
            row["commit"] = row.get("commit") or old[2]
    if kept_runs - listed:
        raise TableError(f"{table} names no run for {', '.join(sorted(kept_runs - listed))}")
    if any(not row.get("commit") for row in kept):
        raise TableError(f"{table} holds a row with no commit")
    return kept, sources


def write(rows, table, sources):
    with open(table, "w", newline="") as stream:
        stream.write("# Written by measure/sweep_table.py; do not edit. The rows of each run (a bench at a\n"
                     "# corner) come from the run folder and commit named below.\n")
        for line in sources:
            stream.write(line + "\n")
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main(arguments):
    keep = "--keep" in arguments
    arguments = [argument for argument in arguments if argument != "--keep"]
    if len(arguments) not in (2, 3):
        sys.exit(__doc__)
    folder, table = arguments[0], arguments[1]
    commit = arguments[2] if len(arguments) == 3 else "unknown"
    rows = gather(folder)
    for row in rows:
        row["commit"] = commit
    runs = {run_key(row) for row in rows}
    sources = [source_line(runs, folder, commit)]
    if keep and Path(table).is_file():
        kept, earlier = kept_rows(table, runs)
        rows, sources = kept + rows, earlier + sources
    write(rows, table, sources)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TableError, OSError, KeyError) as error:
        sys.exit(f"sweep table failed: {error}")
