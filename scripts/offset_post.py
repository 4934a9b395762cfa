"""Residual offset of each path of the first resonator, and the fs/4 spur it gives.

Reads record.txt and w1.txt, which the offset bench writes into its run folder.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from modulator_post import read_record, read_table  # noqa: E402
from tone import RecordError  # noqa: E402

REQUIRED = ("fs_hz", "first_edge_s", "first_cycle", "cycles", "a1", "full_scale_v")


def path_offset(held, a1):
    """Input-referred offset from the drift of one path's held integrator output.

    The held value is fitted as a start, a ramp and an alternating term: the ramp is
    the offset that survives chopping, the alternating term the chopped one.
    """
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size < 8:
        raise RecordError(f"need eight held values or more, got {held.size}")
    if not np.all(np.isfinite(held)):
        raise RecordError("a held value is not a finite number")
    cycle = np.arange(held.size)
    basis = np.column_stack([np.ones(held.size), cycle, (-1.0) ** cycle])
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    return coefficients[1] / a1


def spur_dbfs(offset_a, offset_b, full_scale):
    """Level of the fs/4 tone that two path offsets give at the output."""
    amplitude = np.hypot(offset_a, offset_b)
    if amplitude == 0.0:
        return -np.inf
    return 20.0 * np.log10(amplitude / full_scale)


def measure(folder):
    record = read_record(os.path.join(folder, "record.txt"), REQUIRED)
    path = os.path.join(folder, "w1.txt")
    table = read_table(path, 4)

    period = 1.0 / record["fs_hz"]
    first = int(record["first_cycle"])
    cycles = int(record["cycles"])
    if first % 2:
        raise RecordError("first_cycle must be even, so path A's hold periods come first")

    # path a holds in even periods, path b in odd ones; read late in the hold
    even = record["first_edge_s"] + period * (first + 2 * np.arange(cycles // 2) + 0.75)
    odd = even + period
    if odd[-1] > table[-1, 0]:
        raise RecordError(f"{path} ends before the last held value")
    held_a = np.interp(even, table[:, 0], table[:, 1])
    held_b = np.interp(odd, table[:, 2], table[:, 3])

    offset_a = path_offset(held_a, record["a1"])
    offset_b = path_offset(held_b, record["a1"])
    return {
        "offset_a_mv": 1e3 * offset_a,
        "offset_b_mv": 1e3 * offset_b,
        "spur_dbfs": spur_dbfs(offset_a, offset_b, record["full_scale_v"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the bench's run folder")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    try:
        figures = measure(arguments.dir)
    except RecordError as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
