import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import modulator_post  # noqa: E402
import paths  # noqa: E402
from tone import RecordError  # noqa: E402

LENGTH = 224
FAST_BIN = 57
DROPPED = 32


def two_path_bits(gain=1.0, skew=0.0, tone_bin=FAST_BIN, phase=0.0, amplitude=0.5, swap_sign=False):
    # bit-true two-path loop of the architecture, path 1 with its own gain and sampling instant (in periods)
    cycles = LENGTH + DROPPED
    w1 = np.zeros(2)
    w2 = np.zeros(2)
    y = np.empty(cycles)
    omega = 2 * np.pi * tone_bin / LENGTH
    for n in range(cycles):
        path = n % 2
        instant = n + (skew if path else 0.0)
        x = amplitude * np.cos(omega * instant + phase) * (gain if path else 1.0)
        chop = 1.0 if (n // 2) % 2 == 0 else -1.0
        d = 1.0 if w2[path] >= 0 else -1.0
        w2[path] = w2[path] + 3 / 8 * w1[path] - 1 / 8 * d
        w1[path] = w1[path] + 1 / 6 * (chop * x - d)
        y[n] = chop * d * (-1.0 if swap_sign and path else 1.0)
    return y[DROPPED:]


def expected_image_db(gain, skew, tone_bin=FAST_BIN):
    ratio = gain * np.exp(1j * 2 * np.pi * tone_bin / LENGTH * skew)
    return 20 * np.log10(abs(1 + ratio) / abs(1 - ratio))


# known answers

def test_pure_tones_give_their_phasors():
    n = np.arange(LENGTH)
    omega = 2 * np.pi * FAST_BIN / LENGTH
    record = 0.5 * np.cos(omega * n + 0.3)
    record[1::2] *= 1.05
    path0, path1 = paths.path_phasors(record, FAST_BIN)
    assert path0 == pytest.approx(0.5 * np.exp(0.3j), abs=1e-9)
    assert path1 == pytest.approx(0.525 * np.exp(0.3j), abs=1e-9)


def test_offset_of_a_path_is_not_read_as_image():
    n = np.arange(LENGTH)
    record = 0.5 * np.cos(2 * np.pi * FAST_BIN / LENGTH * n)
    record[0::2] += 0.01 * np.where((n[0::2] // 2) % 2, -1.0, 1.0)
    assert paths.image_figures(record, FAST_BIN)["image_rejection_db"] > 100


@pytest.mark.parametrize("gain, skew", [(0.94, 0.03), (1.06, -0.03), (0.94, 0.089), (1.0, -0.089), (0.90, 0.0)])
def test_stream_with_path_error_reads_its_image(gain, skew):
    n = np.arange(LENGTH)
    omega = 2 * np.pi * FAST_BIN / LENGTH
    record = 0.5 * np.cos(omega * (n + np.where(n % 2, skew, 0.0)))
    record[1::2] *= gain
    figures = paths.image_figures(record, FAST_BIN)
    assert figures["image_rejection_db"] == pytest.approx(expected_image_db(gain, skew), abs=1e-6)


@pytest.mark.parametrize("gain, skew", [(0.94, 0.089), (1.06, 0.089), (1.0, 0.089), (0.94, -0.089), (0.90, 0.0)])
def test_loop_with_path_error_reads_its_image(gain, skew):
    # 224 bits of a 1-bit loop leave about 1 dB of scatter at a 30 dB image, so the
    # cases are those of the size the circuit showed, 22 dB
    figures = paths.image_figures(two_path_bits(gain, skew), FAST_BIN)
    assert figures["image_rejection_db"] == pytest.approx(expected_image_db(gain, skew), abs=0.5)


def test_gain_and_phase_mismatch_have_their_signs():
    # path 1 lower by 6% and 8 degrees late at the tone
    skew = 8.0 / 360.0 * LENGTH / FAST_BIN
    figures = paths.image_figures(two_path_bits(0.94, skew), FAST_BIN)
    assert figures["gain_mismatch_pct"] == pytest.approx(-6.0, abs=1.0)
    assert figures["phase_mismatch_deg"] == pytest.approx(8.0, abs=1.0)
    figures = paths.image_figures(two_path_bits(1.06, -skew), FAST_BIN)
    assert figures["gain_mismatch_pct"] == pytest.approx(6.0, abs=1.0)
    assert figures["phase_mismatch_deg"] == pytest.approx(-8.0, abs=1.0)


def test_ideal_loop_has_no_image_to_speak_of():
    assert paths.image_figures(two_path_bits(), FAST_BIN)["image_rejection_db"] > 50


def test_quarter_rate_levels_follow_each_path():
    levels = paths.quarter_levels(two_path_bits(tone_bin=56, phase=np.pi / 4), 56)
    assert levels["path0_level"] == pytest.approx(0.5 * np.cos(np.pi / 4), abs=0.02)
    assert levels["path1_level"] == pytest.approx(0.5 * np.sin(np.pi / 4), abs=0.02)
    levels = paths.quarter_levels(two_path_bits(gain=0.9, tone_bin=56, phase=np.pi / 4), 56)
    assert levels["path1_level"] == pytest.approx(0.9 * 0.5 * np.sin(np.pi / 4), abs=0.02)


# swapped paths and signs

def test_path_names_follow_the_parity_in_both_orders():
    bits = two_path_bits(0.94, 0.089)
    first = modulator_post.path_figures(bits, FAST_BIN, 0.0)
    second = modulator_post.path_figures(bits, FAST_BIN, 1.0)
    assert first["gain_mismatch_pct"] == pytest.approx(-6.0, abs=1.0)
    assert second["gain_mismatch_pct"] == pytest.approx(100 / 0.94 - 100, abs=1.0)
    assert first["phase_mismatch_deg"] == pytest.approx(-second["phase_mismatch_deg"])
    assert first["path_a_amplitude"] == second["path_b_amplitude"]
    assert first["image_rejection_db"] == second["image_rejection_db"]


def test_swapped_sign_of_a_path_shows():
    figures = paths.image_figures(two_path_bits(swap_sign=True), FAST_BIN)
    assert figures["image_rejection_db"] < -30
    assert abs(figures["phase_mismatch_deg"]) == pytest.approx(180.0, abs=2.0)


def test_swapped_paths_show():
    bits = two_path_bits().reshape(-1, 2)[:, ::-1].ravel()
    assert paths.image_figures(bits, FAST_BIN)["image_rejection_db"] < 0


def test_larger_mismatch_reads_lower_in_both_orders():
    small = paths.image_figures(two_path_bits(0.98), FAST_BIN)["image_rejection_db"]
    large = paths.image_figures(two_path_bits(0.90), FAST_BIN)["image_rejection_db"]
    assert large < small
    small = paths.image_figures(two_path_bits(1.02), FAST_BIN)["image_rejection_db"]
    large = paths.image_figures(two_path_bits(1.10), FAST_BIN)["image_rejection_db"]
    assert large < small


# missing and garbled input

@pytest.mark.parametrize("record", [[], np.ones(15), np.ones(222), np.ones((2, 112))])
def test_bad_shape_fails(record):
    with pytest.raises(RecordError):
        paths.image_figures(record, FAST_BIN)


def test_not_a_number_fails():
    bits = two_path_bits()
    bits[10] = np.nan
    with pytest.raises(RecordError):
        paths.image_figures(bits, FAST_BIN)


@pytest.mark.parametrize("tone_bin", [0, 112, 300])
def test_tone_bin_out_of_range_fails(tone_bin):
    with pytest.raises(RecordError):
        paths.image_figures(two_path_bits(), tone_bin)


def test_image_at_quarter_rate_is_refused():
    with pytest.raises(RecordError):
        paths.image_figures(two_path_bits(tone_bin=56), 56)
    with pytest.raises(RecordError):
        paths.quarter_levels(two_path_bits(), FAST_BIN)


def test_silent_path_fails():
    bits = two_path_bits()
    bits[1::2] = 0.0
    with pytest.raises(RecordError):
        paths.image_figures(bits, FAST_BIN)
