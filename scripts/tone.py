"""Tone power of a short coherent record, as the modulator benches measure it."""

import numpy as np
from scipy.signal import windows


class RecordError(ValueError):
    pass


def tone_power_dbfs(samples, tone_bin):
    """Power of the tone in bins tone_bin-1 to tone_bin+1, in dB below a full-scale sine.

    Full scale is a sine of amplitude 1, the swing of a +-1 bit stream.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 16:
        raise RecordError(f"need a one-dimensional record of 16 samples or more, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not a finite number")
    length = record.size
    if not 2 <= tone_bin <= length // 2 - 2:
        raise RecordError(f"tone bin {tone_bin} leaves no room for its main lobe in {length} samples")

    # periodic hann, so a coherent tone falls in exactly three bins
    window = windows.hann(length, sym=False)
    spectrum = np.fft.rfft(record * window)
    lobe = np.sum(np.abs(spectrum[tone_bin - 1:tone_bin + 2]) ** 2)

    # one-sided sine power, normalised by the window's power
    power = 2.0 * lobe / (length * np.sum(window ** 2))
    if power <= 0.0:
        raise RecordError("no power in the tone's bins")
    return 10.0 * np.log10(2.0 * power)


def tone_error_db(measured_dbfs, applied_dbfs):
    """Magnitude of the difference, so an error in either direction counts against a max row."""
    return abs(measured_dbfs - applied_dbfs)


def sample_bits(times, values, edges, delay, vdd):
    """Logic level of a waveform at each edge plus delay, as +1 or -1.

    A value between 10% and 90% of vdd at a sampling time is an error, because the
    bit would then depend on where the sample falls.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise RecordError("waveform needs matching time and value columns of two points or more")
    if np.any(np.diff(times) < 0):
        raise RecordError("waveform time is not monotonic")
    instants = np.asarray(edges, dtype=float) + delay
    if instants.size and (instants[0] < times[0] or instants[-1] > times[-1]):
        raise RecordError("a sampling instant lies outside the waveform")
    levels = np.interp(instants, times, values)
    undecided = (levels > 0.1 * vdd) & (levels < 0.9 * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise RecordError(f"sample {first} at {instants[first]:.4e} s reads {levels[first]:.3f} V, not a logic level")
    return np.where(levels > 0.5 * vdd, 1.0, -1.0)
