# ==========================================================================
#  bench_times.py   minutes of every run in a signoff output folder
# ==========================================================================
"""Prints the minutes of each run of a signoff run or signoff sim, bench by bench.

Usage: python3 -m measure.bench_times FOLDER [FOLDER ...]
FOLDER is a signoff output folder (build/signoff/NAME, or the --out of signoff sim). Every run
there has its own folder holding run.log.cmd (command.log.cmd for a command bench), written as
the run starts, and run.log (command.log), which the run writes to its end, so a run's minutes
are the time between the two files' last changes.
Runs are grouped by the folder above their corner folder (spec/BENCH, or a planted fault's).
With at most one run a core these are close to each run's CPU minutes; with more runs than
cores they are longer.
"""

import sys
from pathlib import Path


class TimesError(Exception):
    pass


def runs_of(folder):
    """(group, corner, minutes) of every run under folder, where group names the bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimesError(f"{folder}: no such folder")
    found = []
    commands = sorted(list(folder.rglob("run.log.cmd")) + list(folder.rglob("command.log.cmd")))
    for command in commands:
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.is_file():
            raise TimesError(f"{command.parent}: {command.name} without {log.name}")
        minutes = (log.stat().st_mtime - command.stat().st_mtime) / 60.0
        if minutes < 0:
            raise TimesError(f"{command.parent}: {log.name} is older than {command.name}")
        corner = command.parent
        found.append((str(corner.parent.relative_to(folder)), corner.name, minutes))
    if not found:
        raise TimesError(f"{folder}: no run folders")
    return found


def table(runs):
    """Rows (group, runs, shortest, longest, sum) in order of falling sum, and the sum of all."""
    groups = {}
    for group, _, minutes in runs:
        groups.setdefault(group, []).append(minutes)
    rows = [(group, len(times), min(times), max(times), sum(times)) for group, times in groups.items()]
    rows.sort(key=lambda row: -row[4])
    return rows, sum(row[4] for row in rows)


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        for folder in argv[1:]:
            rows, total = table(runs_of(folder))
            print(f"# measure/bench_times.py: {folder}")
            print(f"{'group':40s} {'runs':>4s} {'shortest':>9s} {'longest':>9s} {'minutes':>9s}")
            for group, count, shortest, longest, whole in rows:
                print(f"{group:40s} {count:4d} {shortest:9.2f} {longest:9.2f} {whole:9.2f}")
            print(f"{'all runs':40s} {sum(row[1] for row in rows):4d} {'':9s} {'':9s} {total:9.2f}")
    except TimesError as error:
        print(f"bench_times.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
