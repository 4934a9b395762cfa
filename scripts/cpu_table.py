"""Core-minutes of each bench from the per-process record that cpu_monitor.py writes."""

import argparse
import csv
import os
import sys
from collections import defaultdict


class TableError(ValueError):
    pass


def label(folder, program):
    """Name a process by the sign-off run folder it ran in, or by its program outside one."""
    parts = folder.replace(os.sep, "/").split("/")
    if "spec" in parts:
        where = parts.index("spec")
        if where == 0 or where + 1 >= len(parts):
            raise TableError(f"run folder {folder!r} names no configuration or bench")
        return f"{parts[where - 1]}: {parts[where + 1]}"
    if any("fault" in part for part in parts):
        return "faults"
    return program


def read_rows(path):
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["folder", "program", "cpu_s"]:
            raise TableError(f"{path}: unexpected header {header}")
        rows, total, wall = [], None, None
        for number, row in enumerate(reader, 2):
            if len(row) != 3:
                raise TableError(f"{path}:{number}: expected three fields, got {row}")
            try:
                seconds = float(row[2])
            except ValueError:
                raise TableError(f"{path}:{number}: {row[2]!r} is not a number") from None
            if seconds < 0:
                raise TableError(f"{path}:{number}: negative time")
            if row[1] == "total" and not row[0]:
                total = seconds
            elif row[1] == "wall" and not row[0]:
                wall = seconds
            else:
                rows.append((row[0], row[1], seconds))
    if total is None or wall is None:
        raise TableError(f"{path} has no total or no wall time")
    return rows, total, wall


def summarize(rows):
    """Seconds and process count for each label, largest first."""
    seconds = defaultdict(float)
    count = defaultdict(int)
    for folder, program, cpu in rows:
        name = label(folder, program)
        seconds[name] += cpu
        count[name] += 1
    return sorted(((name, seconds[name], count[name]) for name in seconds), key=lambda item: -item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="csv written by cpu_monitor.py")
    arguments = parser.parse_args(argv)
    try:
        rows, total, wall = read_rows(arguments.record)
        table = summarize(rows)
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print("| Bench or step | Processes | Core-minutes |")
    print("|---|---|---|")
    for name, seconds, count in table:
        print(f"| {name} | {count} | {seconds / 60:.1f} |")
    listed = sum(seconds for _, seconds, _ in table)
    print(f"| processes seen | {sum(count for _, _, count in table)} | {listed / 60:.1f} |")
    print(f"| whole command | | {total / 60:.1f} |")
    print()
    print(f"sign-off: {total / 60:.1f} core-minutes of cpu time in {wall / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
