"""Seconds spent in each bench of a signoff run, from its run logs."""

import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """(bench, seconds) of every run folder under folder: the sum of its commands' times.

    Each command's time runs from its command line file (NAME.log.cmd) to its log (NAME.log), so
    commands that run side by side in one folder (the three DRC decks) are each counted. A command
    whose folder NAME/ holds run folders of its own (a planted fault's run) is left out, because
    its runs are counted there.
    """
    found = []
    for run in sorted({command.parent for command in Path(folder).rglob("*.log.cmd")}):
        seconds = 0.0
        for command in sorted(run.glob("*.log.cmd")):
            stem = command.name[:-len(".log.cmd")]
            if any((run / stem).rglob("*.log.cmd")):
                continue
            log = run / f"{stem}.log"
            if not log.is_file():
                raise ValueError(f"{command} has no log")
            taken = log.stat().st_mtime - command.stat().st_mtime
            if taken < 0:
                raise ValueError(f"{log} is older than its command")
            seconds += taken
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
