# ==========================================================================
#  sweep_table.py   gathers the capture sweep into one table
# ==========================================================================
"""Writes one CSV row for each word of each sweep run, and one row for a run that gave no figures.

Usage: python3 -m measure.sweep_table RUN_FOLDER TABLE [COMMIT]
RUN_FOLDER is the output of `signoff sim benches/sweep.toml ...`, which holds spec/BENCH/CORNER.
"""

import csv
import sys
from pathlib import Path

COLUMNS = ["bench", "corner", "word", "event_ns", "phase_ns", "count", "stored", "error", "read_errors", "result"]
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


def write(rows, table, source, commit):
    with open(table, "w", newline="") as stream:
        stream.write(f"# Written by measure/sweep_table.py from {source} (commit {commit}); do not edit.\n")
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    try:
        write(gather(sys.argv[1]), sys.argv[2], sys.argv[1], sys.argv[3] if len(sys.argv) == 4 else "unknown")
    except (TableError, OSError) as error:
        sys.exit(f"sweep table failed: {error}")
