"""Run a command and record the CPU time of each process it starts, grouped by the folder it ran in.

The sign-off starts one ngspice (or Magic, netgen, KLayout) process per bench, corner and sample,
each in its own run folder, so the folder names the bench. The process table is read every
interval, so a process that lives shorter than that may be missed and each figure may be short by
up to one interval of its process's time; the total of the whole command comes from the kernel's
own account of its finished children and is exact.
"""

import argparse
import csv
import os
import subprocess
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


def read_stat(pid):
    """Parent pid and own user plus system time in seconds, or None if the process is gone."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            text = handle.read()
    except OSError:
        return None
    # the command name is in parentheses and may hold spaces
    fields = text[text.rindex(")") + 2:].split()
    return int(fields[1]), (int(fields[11]) + int(fields[12])) / TICK


def describe(pid):
    try:
        cwd = os.readlink(f"/proc/{pid}/cwd")
        with open(f"/proc/{pid}/cmdline", "rb") as handle:
            command = handle.read().split(b"\0")[0].decode(errors="replace")
    except OSError:
        return None
    return cwd, os.path.basename(command)


def descendants(root):
    parents = {}
    for name in os.listdir("/proc"):
        if name.isdigit():
            stat = read_stat(int(name))
            if stat:
                parents[int(name)] = stat[0]
    found = {root}
    grew = True
    while grew:
        grew = False
        for pid, parent in parents.items():
            if parent in found and pid not in found:
                found.add(pid)
                grew = True
    return found


def monitor(command, interval):
    child = subprocess.Popen(command)
    seen = {}
    while child.poll() is None:
        for pid in descendants(child.pid):
            stat = read_stat(pid)
            if stat is None:
                continue
            if pid not in seen:
                where = describe(pid)
                if where is None:
                    continue
                seen[pid] = [where[0], where[1], 0.0]
            seen[pid][2] = max(seen[pid][2], stat[1])
        time.sleep(interval)
    return child.returncode, list(seen.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="csv of folder, program and cpu seconds, one row per process")
    parser.add_argument("--interval", type=float, default=0.5, help="seconds between reads of the process table")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the command, after --")
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command given")
    if arguments.interval <= 0:
        parser.error("the interval must be positive")

    before = os.times()
    started = time.monotonic()
    status, rows = monitor(command, arguments.interval)
    wall = time.monotonic() - started
    after = os.times()
    total = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    with open(arguments.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["folder", "program", "cpu_s"])
        for folder, program, seconds in sorted(rows):
            writer.writerow([folder, program, f"{seconds:.2f}"])
        writer.writerow(["", "total", f"{total:.2f}"])
        writer.writerow(["", "wall", f"{wall:.2f}"])
    return status


if __name__ == "__main__":
    sys.exit(main())
