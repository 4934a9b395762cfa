"""Gain, sampling instant and residual offset of each path of the first resonator,
with first-order estimates of the mirror image and of the fs/4 spur that they give.

Reads record_MODE.txt and w1_MODE.txt for the fast and the narrow mode, which the path
mismatch bench writes into its run folder.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from modulator_post import read_record, read_table  # noqa: E402
from offset_post import spur_dbfs  # noqa: E402
from tone import RecordError  # noqa: E402

REQUIRED = ("fs_hz", "first_edge_s", "first_step", "steps", "hold_read", "vdd", "tone_hz", "full_scale_v")
COLUMNS = ("time", "w1a", "w1b", "ia0", "ia1", "ib0", "ib1", "dc", "envelope")
MODES = ("fast", "narrow")
UNKNOWNS = ("gain_straight", "gain_crossed", "sine_straight", "sine_crossed", "offset_straight", "offset_crossed", "leak")


def label_steps(table, fs, first_edge, first_step, steps, vdd):
    """Integrating path (0 for A, 1 for B) and chop sign of each clock period.

    A path integrates in a period when one of its two chop drives is high in the
    middle of it; the straight drive (IA0, IB0) gives the sign +1, the crossed one -1.
    """
    period = 1.0 / fs
    middles = first_edge + period * (first_step + np.arange(steps) + 0.5)
    if middles[-1] > table[-1, 0]:
        raise RecordError("the waveform ends before the last integration")
    drives = np.column_stack([np.interp(middles, table[:, 0], table[:, column]) for column in (3, 4, 5, 6)])
    high = drives > 0.5 * vdd
    marginal = np.abs(drives - 0.5 * vdd) < 0.4 * vdd
    if np.any(marginal):
        index = int(np.argwhere(marginal)[0, 0])
        raise RecordError(f"period {first_step + index}: a chop drive is between logic levels")
    if np.any(high.sum(axis=1) != 1):
        index = int(np.argmax(high.sum(axis=1) != 1))
        raise RecordError(f"period {first_step + index}: not exactly one chop drive is high")
    column = np.argmax(high, axis=1)
    path = column // 2
    if np.any(np.diff(path) == 0):
        raise RecordError("the two paths do not integrate in alternate periods")
    sign = np.where(column % 2 == 0, 1.0, -1.0)
    return path, sign


def held_values(table, fs, first_edge, first_step, steps, hold_read, path):
    """Held output of the integrating path before and after each integration, read hold_read
    of a period into the hold phases on either side of it."""
    period = 1.0 / fs
    edges = first_step + np.arange(steps)
    before = first_edge + period * (edges - 1 + hold_read)
    after = first_edge + period * (edges + 1 + hold_read)
    if before[0] < table[0, 0] or after[-1] > table[-1, 0]:
        raise RecordError("the waveform does not hold the held values around every integration")
    output = np.where(path == 0, 1, 2)
    start = np.array([np.interp(t, table[:, 0], table[:, c]) for t, c in zip(before, output)])
    end = np.array([np.interp(t, table[:, 0], table[:, c]) for t, c in zip(after, output)])
    return start, end


def fit_path(start, steps, sign, dc, sine):
    """Least-squares fit of one path's steps.

    Each step is sign * gain * (dc + sine * sin(phase)) + offset - leak * start, with a gain
    and an offset for each chop state; sine is the envelope times the sign of the input
    slope, and start the held output before the step. The half-level steps at the ends of
    each segment start from other held values than the full ones, which separates the
    leak from the gain.
    """
    straight = sign > 0
    crossed = ~straight
    basis = np.column_stack([
        np.where(straight, dc, 0.0),
        np.where(crossed, -dc, 0.0),
        np.where(straight, sine, 0.0),
        np.where(crossed, -sine, 0.0),
        straight.astype(float),
        crossed.astype(float),
        -np.asarray(start, dtype=float),
    ])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise RecordError("the steps do not separate gain, sine, offset and leak in both chop states")
    coefficients, *_ = np.linalg.lstsq(basis, steps, rcond=None)
    residual = steps - basis @ coefficients
    fit = dict(zip(UNKNOWNS, coefficients))
    fit["residual"] = float(np.sqrt(np.mean(residual ** 2)))
    return fit


def path_figures(fit, fs):
    gain = 0.5 * (fit["gain_straight"] + fit["gain_crossed"])
    if gain <= 0.0:
        raise RecordError(f"path gain of {gain:.4g} is not positive")
    phase_sine = (fit["sine_straight"] + fit["sine_crossed"]) / (fit["gain_straight"] + fit["gain_crossed"])
    if abs(phase_sine) >= 1.0:
        raise RecordError("the sine response exceeds the dc response")
    return {
        "gain_straight": fit["gain_straight"],
        "gain_crossed": fit["gain_crossed"],
        "gain": gain,
        "instant_s": np.arcsin(phase_sine) / (np.pi * fs),
        "offset_v": 0.5 * (fit["offset_straight"] + fit["offset_crossed"]) / gain,
        "leak": fit["leak"],
        "residual_v": fit["residual"],
    }


def image_estimate_db(gain_a, instant_a, gain_b, instant_b, frequency):
    """Mirror image below the tone, in dB, from the two paths' gains and sampling instants."""
    omega = 2.0 * np.pi * frequency
    response_a = gain_a * np.exp(1j * omega * instant_a)
    response_b = gain_b * np.exp(1j * omega * instant_b)
    ratio = abs(response_a - response_b) / abs(response_a + response_b)
    if ratio == 0.0:
        return np.inf
    return -20.0 * np.log10(ratio)


def measure(folder, mode):
    record = read_record(os.path.join(folder, f"record_{mode}.txt"), REQUIRED)
    path_name = os.path.join(folder, f"w1_{mode}.txt")
    table = read_table(path_name, len(COLUMNS))
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path_name} holds a value that is not a finite number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path_name}: time is not increasing")

    fs = record["fs_hz"]
    first_edge = record["first_edge_s"]
    first_step = int(record["first_step"])
    steps = int(record["steps"])
    if first_step < 1 or steps < 16:
        raise RecordError(f"first_step {first_step} and steps {steps} leave too short a record")
    if not 0.5 < record["hold_read"] < 1.0:
        raise RecordError(f"hold_read of {record['hold_read']} is not late in the hold phase")

    path, sign = label_steps(table, fs, first_edge, first_step, steps, record["vdd"])
    start, end = held_values(table, fs, first_edge, first_step, steps, record["hold_read"], path)

    # stimulus at each sampling edge; the sine's slope changes sign from edge to edge
    edges = first_step + np.arange(steps)
    instants = first_edge + edges / fs
    dc = np.interp(instants, table[:, 0], table[:, 7])
    sine = np.interp(instants, table[:, 0], table[:, 8]) * np.where(edges % 2 == 0, 1.0, -1.0)

    paths = []
    for index in (0, 1):
        chosen = path == index
        fit = fit_path(start[chosen], end[chosen] - start[chosen], sign[chosen], dc[chosen], sine[chosen])
        paths.append(path_figures(fit, fs))

    figures = {}
    for name, result in zip("ab", paths):
        figures[f"gain_straight_{name}_{mode}"] = result["gain_straight"]
        figures[f"gain_crossed_{name}_{mode}"] = result["gain_crossed"]
        figures[f"gain_{name}_{mode}"] = result["gain"]
        figures[f"instant_{name}_{mode}_ps"] = 1e12 * result["instant_s"]
        figures[f"offset_{name}_{mode}_mv"] = 1e3 * result["offset_v"]
        figures[f"leak_{name}_{mode}_pct"] = 100.0 * result["leak"]
        figures[f"residual_{name}_{mode}_uv"] = 1e6 * result["residual_v"]

    # path b against path a
    a, b = paths
    figures[f"gain_mismatch_{mode}_pct"] = 100.0 * (b["gain"] / a["gain"] - 1.0)
    figures[f"skew_{mode}_ps"] = 1e12 * (b["instant_s"] - a["instant_s"])
    figures[f"image_estimate_{mode}_db"] = image_estimate_db(
        a["gain"], a["instant_s"], b["gain"], b["instant_s"], record["tone_hz"])
    figures[f"spur_estimate_{mode}_dbfs"] = spur_dbfs(a["offset_v"], b["offset_v"], record["full_scale_v"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the bench's run folder")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    figures = {}
    try:
        for mode in MODES:
            figures.update(measure(arguments.dir, mode))
    except RecordError as error:
        print(f"mismatch_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
