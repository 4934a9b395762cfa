"""Each path's share of the tone in a two-path bit stream, and the mirror image that their mismatch folds in."""

import numpy as np
from scipy.signal import windows

from tone import RecordError


def _check(bits, tone_bin):
    record = np.asarray(bits, dtype=float)
    if record.ndim != 1 or record.size < 16 or record.size % 4:
        raise RecordError(f"need a one-dimensional record of 16 samples or more, a multiple of 4, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not a finite number")
    length = record.size
    if not 1 <= tone_bin < length // 2:
        raise RecordError(f"tone bin {tone_bin} does not lie between dc and fs/2 in {length} samples")
    return record, length


def path_phasors(bits, tone_bin):
    """Complex amplitude of the tone as each path alone sees it.

    Path 0 holds the even samples of the record and path 1 the odd ones. Each is fitted,
    Hann-weighted, with the tone on the record's own time axis plus the fs/4 term that a
    path offset gives, so two ideal paths return the same phasor. A tone exactly at fs/4
    leaves one quadrature to each path: only the real part of path 0 and the imaginary
    part of path 1 are returned, the other parts as nan.
    """
    record, length = _check(bits, tone_bin)
    window = windows.hann(length, sym=False)
    index = np.arange(length)
    omega = 2.0 * np.pi * tone_bin / length
    quarter = 4 * tone_bin == length

    phasors = []
    for path in (0, 1):
        samples = index[path::2]
        weight = np.sqrt(window[samples])
        offset = np.where((samples // 2) % 2, -1.0, 1.0)
        if quarter:
            basis = np.column_stack([np.cos(omega * samples) + np.sin(omega * samples)])
        else:
            basis = np.column_stack([np.cos(omega * samples), -np.sin(omega * samples), offset])
        solution, *_ = np.linalg.lstsq(basis * weight[:, None], record[samples] * weight, rcond=None)
        if quarter:
            # cos + sin is (-1)^m on path 0 and (-1)^m on path 1, the only term either path holds
            phasors.append(complex(solution[0], np.nan) if path == 0 else complex(np.nan, -solution[0]))
        else:
            phasors.append(complex(solution[0], solution[1]))
    return phasors


def image_figures(bits, tone_bin):
    """Per-path amplitude and phase, their mismatch and the tone-to-image ratio in dB."""
    record, length = _check(bits, tone_bin)
    if 4 * tone_bin == length:
        raise RecordError("a tone exactly at fs/4 has its image on itself")
    path0, path1 = path_phasors(record, tone_bin)
    if abs(path0) == 0.0 or abs(path1) == 0.0:
        raise RecordError("a path carries none of the tone")

    tone = 0.5 * abs(path0 + path1)
    image = 0.5 * abs(path0 - path1)
    ratio = np.inf if image == 0.0 else 20.0 * np.log10(tone / image)
    return {
        "path0_amplitude": abs(path0),
        "path1_amplitude": abs(path1),
        "path0_phase_deg": float(np.degrees(np.angle(path0))),
        "path1_phase_deg": float(np.degrees(np.angle(path1))),
        "gain_mismatch_pct": 100.0 * (abs(path1) / abs(path0) - 1.0),
        "phase_mismatch_deg": float(np.degrees(np.angle(path1 / path0))),
        "image_rejection_db": ratio,
    }


def quarter_levels(bits, tone_bin):
    """Level of each path for a tone exactly at fs/4, where each path holds one quadrature."""
    record, length = _check(bits, tone_bin)
    if 4 * tone_bin != length:
        raise RecordError(f"tone bin {tone_bin} is not fs/4 of {length} samples")
    path0, path1 = path_phasors(record, tone_bin)
    return {"path0_level": path0.real, "path1_level": path1.imag}
