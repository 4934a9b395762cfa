"""Figures of a whole-modulator run: tone power of the bit stream against the applied tone.

Reads record.txt and bits.txt, which the modulator bench writes into its run folder.
"""

import argparse
import os
import sys
import warnings

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tone  # noqa: E402

REQUIRED = ("fs_hz", "first_edge_s", "cycles", "dropped", "tone_bin", "amplitude_v", "full_scale_v", "vdd")


def read_record(path, required=REQUIRED):
    if not os.path.isfile(path):
        raise tone.RecordError(f"{path} is missing")
    record = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            key, sep, value = line.partition("=")
            if not sep:
                raise tone.RecordError(f"{path}:{number}: expected 'name = value', got {line!r}")
            try:
                record[key.strip()] = float(value)
            except ValueError:
                raise tone.RecordError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    missing = [key for key in required if key not in record]
    if missing:
        raise tone.RecordError(f"{path} lacks {', '.join(missing)}")
    return record


def read_table(path, columns):
    if not os.path.isfile(path):
        raise tone.RecordError(f"{path} is missing")
    try:
        with warnings.catch_warnings():
            # an empty file is a warning to numpy and a failed run here
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise tone.RecordError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise tone.RecordError(f"{path}: expected {columns} columns of two rows or more, got shape {table.shape}")
    return table


def read_waveform(path):
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]


def measure(folder):
    record = read_record(os.path.join(folder, "record.txt"))
    times, values = read_waveform(os.path.join(folder, "bits.txt"))

    cycles = int(record["cycles"])
    dropped = int(record["dropped"])
    if cycles - dropped < 16:
        raise tone.RecordError(f"{cycles} cycles less {dropped} dropped leave too short a record")
    period = 1.0 / record["fs_hz"]

    # bs changes after each rising edge, so read it in the middle of the period
    edges = record["first_edge_s"] + period * np.arange(cycles)
    bits = tone.sample_bits(times, values, edges, 0.5 * period, record["vdd"])[dropped:]

    applied = 20.0 * np.log10(record["amplitude_v"] / record["full_scale_v"])
    measured = tone.tone_power_dbfs(bits, int(record["tone_bin"]))
    return {
        "tone_dbfs": measured,
        "applied_dbfs": applied,
        "tone_error_db": tone.tone_error_db(measured, applied),
        "ones_fraction": float(np.mean(bits > 0)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the bench's run folder")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    try:
        figures = measure(arguments.dir)
    except tone.RecordError as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
