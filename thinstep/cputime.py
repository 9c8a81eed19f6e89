"""Seconds spent in each bench of a signoff run, from its run logs."""

import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """(bench, seconds) of every run under folder: from its first command line file to its last log."""
    found = []
    for run in sorted({command.parent for command in Path(folder).rglob("*.log.cmd")}):
        commands = list(run.glob("*.log.cmd"))
        logs = [path for path in run.glob("*.log") if path.is_file()]
        if not logs:
            raise ValueError(f"{run} holds a command but no log")
        seconds = max(path.stat().st_mtime for path in logs) - min(path.stat().st_mtime for path in commands)
        if seconds < 0:
            raise ValueError(f"{run}: a log is older than its command")
        # Run folders sit at .../BENCH/CORNER_SAMPLE.
        found.append((run.parent.name, seconds))
    return found


def table(found):
    totals = defaultdict(lambda: [0, 0.0])
    for bench, seconds in found:
        totals[bench][0] += 1
        totals[bench][1] += seconds
    return dict(totals)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m thinstep.cputime FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    found = []
    for folder in argv:
        if not Path(folder).is_dir():
            print(f"error: {folder} is not a folder", file=sys.stderr)
            return 1
        try:
            found += runs(folder)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    if not found:
        print("error: no run logs found", file=sys.stderr)
        return 1
    for bench, (count, seconds) in sorted(table(found).items()):
        print(f"{bench:24s} {count:4d} runs {seconds / count:8.1f} s a run {seconds / 60:8.1f} min")
    print(f"cpu_minutes = {sum(seconds for _, seconds in found) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
