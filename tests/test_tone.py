import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import modulator_post  # noqa: E402
import tone  # noqa: E402

LENGTH = 224
FAST_BIN = 57


def coherent_sine(amplitude, tone_bin=FAST_BIN, phase=0.0, length=LENGTH, record=LENGTH):
    n = np.arange(length)
    return amplitude * np.cos(2 * np.pi * tone_bin * n / record + phase)


def bandpass_bits(amplitude, tone_bin, length, phase=0.0):
    # bit-true two-path loop of the architecture: chopped integrators, a1 = 1/6, a2 = 3/8, c2 = 1/8
    x = coherent_sine(amplitude, tone_bin, phase, length)
    w1 = np.zeros(2)
    w2 = np.zeros(2)
    y = np.empty(length)
    for n in range(length):
        path = n % 2
        chop = 1.0 if (n // 2) % 2 == 0 else -1.0
        d = 1.0 if w2[path] >= 0 else -1.0
        w2[path] = w2[path] + 3 / 8 * w1[path] - 1 / 8 * d
        w1[path] = w1[path] + 1 / 6 * (chop * x[n] - d)
        y[n] = chop * d
    return y


# known answers

@pytest.mark.parametrize("amplitude, expected", [(1.0, 0.0), (0.5, -6.0206), (0.25, -12.0412)])
def test_coherent_sine_reads_its_level(amplitude, expected):
    assert tone.tone_power_dbfs(coherent_sine(amplitude), FAST_BIN) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("phase", [0.0, np.pi / 4, 1.0])
def test_level_does_not_depend_on_phase(phase):
    assert tone.tone_power_dbfs(coherent_sine(0.5, phase=phase), FAST_BIN) == pytest.approx(-6.0206, abs=1e-3)


def test_narrow_tone_at_quarter_rate():
    assert tone.tone_power_dbfs(coherent_sine(0.5, 56, np.pi / 4), 56) == pytest.approx(-6.0206, abs=1e-3)


def test_tone_outside_the_lobe_is_not_counted():
    record = coherent_sine(0.5) + coherent_sine(0.5, tone_bin=FAST_BIN + 3)
    assert tone.tone_power_dbfs(record, FAST_BIN) == pytest.approx(-6.0206, abs=1e-3)


def test_ideal_loop_returns_the_applied_tone():
    for tone_bin, phase in ((FAST_BIN, 0.0), (56, np.pi / 4)):
        bits = bandpass_bits(0.5, tone_bin, 256, phase)[32:]
        assert tone.tone_power_dbfs(bits, tone_bin) == pytest.approx(-6.02, abs=0.3)


# error is a magnitude, in both orders

@pytest.mark.parametrize("measured, applied", [(-6.32, -6.02), (-5.72, -6.02)])
def test_error_is_a_magnitude(measured, applied):
    assert tone.tone_error_db(measured, applied) == pytest.approx(0.30, abs=1e-9)


def test_error_of_a_halved_tone_is_six_db():
    measured = tone.tone_power_dbfs(coherent_sine(0.25), FAST_BIN)
    assert tone.tone_error_db(measured, -6.0206) == pytest.approx(6.0206, abs=1e-3)


# sampling of the bit waveform

def stepped_waveform(bits, period, change_after, vdd=1.2):
    times, values = [0.0], [vdd if bits[0] > 0 else 0.0]
    level = values[0]
    for index, bit in enumerate(bits):
        new = vdd if bit > 0 else 0.0
        start = index * period + change_after
        times += [start, start + 20e-12]
        values += [level, new]
        level = new
    times.append(len(bits) * period + period)
    values.append(level)
    return np.array(times), np.array(values)


def test_bits_are_read_after_the_edge_that_launched_them():
    period = 12.5e-9
    pattern = np.array([1, -1, -1, 1, 1, 1, -1, 1], dtype=float)
    times, values = stepped_waveform(pattern, period, 0.2 * period)
    edges = period * np.arange(pattern.size)
    assert np.array_equal(tone.sample_bits(times, values, edges, 0.5 * period, 1.2), pattern)
    # read before the change, each bit would be its predecessor's
    early = tone.sample_bits(times, values, edges + period, 0.1 * period, 1.2)
    assert np.array_equal(early[:-1], pattern[:-1])
    assert not np.array_equal(early[:-1], pattern[1:])


def test_mid_level_sample_fails():
    times = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 0.6, 0.6])
    with pytest.raises(tone.RecordError, match="not a logic level"):
        tone.sample_bits(times, values, [1.5e-9], 0.0, 1.2)


# missing and garbled input

def test_short_or_bad_records_fail():
    with pytest.raises(tone.RecordError):
        tone.tone_power_dbfs(np.ones(8), 2)
    with pytest.raises(tone.RecordError):
        tone.tone_power_dbfs(np.full(LENGTH, np.nan), FAST_BIN)
    with pytest.raises(tone.RecordError):
        tone.tone_power_dbfs(coherent_sine(0.5), LENGTH // 2)


def write_run(folder, record_text, bits_text):
    (folder / "record.txt").write_text(record_text)
    (folder / "bits.txt").write_text(bits_text)


GOOD_RECORD = (
    "fs_hz = 80e6\nfirst_edge_s = 0\ncycles = 256\ndropped = 32\ntone_bin = 57\n"
    "amplitude_v = 0.4\nfull_scale_v = 0.8\nvdd = 1.2\npath_a_parity = 0\n"
)


def good_bits():
    period = 1 / 80e6
    bits = bandpass_bits(0.5, FAST_BIN, 256)
    times, values = stepped_waveform(bits, period, 0.2 * period)
    return "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values)) + "\n"


def test_post_reads_a_good_run(tmp_path, capsys):
    write_run(tmp_path, GOOD_RECORD, good_bits())
    assert modulator_post.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tone_error_db"]) < 0.3
    assert float(printed["applied_dbfs"]) == pytest.approx(-6.0206, abs=1e-3)
    assert float(printed["image_rejection_db"]) > 50


def test_post_fails_on_a_missing_file(tmp_path):
    (tmp_path / "record.txt").write_text(GOOD_RECORD)
    assert modulator_post.main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("record_text", [
    GOOD_RECORD.replace("tone_bin = 57\n", ""),
    GOOD_RECORD.replace("vdd = 1.2", "vdd = high"),
    GOOD_RECORD.replace("path_a_parity = 0", "path_a_parity = 2"),
    GOOD_RECORD.replace("path_a_parity = 0\n", ""),
    GOOD_RECORD + "garbage line\n",
    "",
])
def test_post_fails_on_a_garbled_record(tmp_path, record_text):
    write_run(tmp_path, record_text, good_bits())
    assert modulator_post.main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("bits_text", ["", "0 1.2\n", "0 1.2 3\n1 1.2 3\n", "time value\n0 1\n"])
def test_post_fails_on_garbled_bits(tmp_path, bits_text):
    write_run(tmp_path, GOOD_RECORD, bits_text)
    assert modulator_post.main(["--dir", str(tmp_path)]) == 1


def test_post_fails_on_a_short_waveform(tmp_path):
    text = "\n".join(good_bits().splitlines()[:100]) + "\n"
    write_run(tmp_path, GOOD_RECORD, text)
    assert modulator_post.main(["--dir", str(tmp_path)]) == 1
