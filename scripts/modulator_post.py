"""Figures of a whole-modulator run: tone power of the bit stream against the applied tone,
and each path's share of the tone with the mirror image that their mismatch gives.

Reads record.txt and bits.txt, which the modulator bench writes into its run folder.
"""

import argparse
import os
import sys
import warnings

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import paths  # noqa: E402
import tone  # noqa: E402

REQUIRED = ("fs_hz", "first_edge_s", "cycles", "dropped", "tone_bin", "amplitude_v", "full_scale_v", "vdd", "path_a_parity")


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
    tone_bin = int(record["tone_bin"])
    measured = tone.tone_power_dbfs(bits, tone_bin)
    figures = {
        "tone_dbfs": measured,
        "applied_dbfs": applied,
        "tone_error_db": tone.tone_error_db(measured, applied),
        "ones_fraction": float(np.mean(bits > 0)),
    }
    figures.update(path_figures(bits, tone_bin, record["path_a_parity"]))
    return figures


def path_figures(bits, tone_bin, path_a_parity):
    """Path figures named A and B, path A being the one that samples in P1."""
    if path_a_parity not in (0.0, 1.0):
        raise tone.RecordError(f"path_a_parity must be 0 or 1, got {path_a_parity}")
    names = ("a", "b") if path_a_parity == 0.0 else ("b", "a")
    if 4 * tone_bin == len(bits):
        levels = paths.quarter_levels(bits, tone_bin)
        return {f"path_{names[0]}_level": levels["path0_level"], f"path_{names[1]}_level": levels["path1_level"]}

    figures = paths.image_figures(bits, tone_bin)
    result = {}
    for index, name in enumerate(names):
        result[f"path_{name}_amplitude"] = figures[f"path{index}_amplitude"]
        result[f"path_{name}_phase_deg"] = figures[f"path{index}_phase_deg"]
    # mismatch of path b against path a
    sign = 1.0 if path_a_parity == 0.0 else -1.0
    ratio = result["path_b_amplitude"] / result["path_a_amplitude"]
    result["gain_mismatch_pct"] = 100.0 * (ratio - 1.0)
    result["phase_mismatch_deg"] = sign * figures["phase_mismatch_deg"]
    result["image_rejection_db"] = figures["image_rejection_db"]
    return result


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
