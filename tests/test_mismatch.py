import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mismatch_post  # noqa: E402
from tone import RecordError  # noqa: E402

VDD = 1.2
FAST = {"fs": 80e6, "first_edge": 3.15e-9, "tone": 57 / 224 * 80e6}
NARROW = {"fs": 42.8e6, "first_edge": 5.866e-9, "tone": 10.72e6}
FIRST_STEP = 12
LENGTH = 12
STEPS = 4 * LENGTH

# gains in the straight and crossed chop states, sampling instant, offset, leak of the held output
PATH_A = {"straight": 0.1660, "crossed": 0.1650, "instant": 130e-12, "offset": 0.6e-3, "leak": 2.6e-3}
PATH_B = {"straight": 0.1672, "crossed": 0.1668, "instant": 142e-12, "offset": -0.3e-3, "leak": 4.0e-3}


def record_text(mode, **changes):
    values = {"fs_hz": mode["fs"], "first_edge_s": mode["first_edge"], "first_step": FIRST_STEP, "steps": STEPS,
              "hold_read": 0.9, "vdd": VDD, "tone_hz": mode["tone"], "full_scale_v": 0.8}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def schedule(edge, level=0.4):
    """Dc level and sine envelope sampled at each edge, in four segments as the bench applies them."""
    segment, within = divmod(edge - FIRST_STEP, LENGTH)
    if segment < 0 or segment > 3:
        return 0.0, 0.0
    value = level / 2 if within in (0, 1, LENGTH - 2, LENGTH - 1) else level
    value = value if segment % 2 == 0 else -value
    return (value, 0.0) if segment < 2 else (0.0, value)


def build_table(mode=FAST, path_a=PATH_A, path_b=PATH_B, a_period_parity=0, first_chop=1.0, swap_drives=False):
    """Waveforms as the bench writes them. Each step lands in the middle of its integration
    period, and each path's chop state turns from one of its integrations to the next."""
    fs, first_edge = mode["fs"], mode["first_edge"]
    period = 1 / fs
    periods = FIRST_STEP + STEPS + 4
    time = first_edge + period * np.arange(-2, periods, 1 / 20)
    table = np.zeros((time.size, 9))
    table[:, 0] = time
    held = [0.0, 0.0]
    chop = [first_chop, -first_chop]
    chopped_offset = 2e-3
    for number in range(-2, periods):
        start = first_edge + number * period
        index = 0 if (number - a_period_parity) % 2 == 0 else 1
        path = (path_a, path_b)[index]
        state = "straight" if chop[index] > 0 else "crossed"

        # the input the path samples at this period's opening edge
        dc, envelope = schedule(number)
        sample = dc + envelope * np.sin(np.pi * fs * (start + path["instant"] - first_edge))
        chopped = chopped_offset if state == "straight" else -chopped_offset
        step = chop[index] * path[state] * sample + path[state] * path["offset"] + chopped - path["leak"] * held[index]
        table[time >= start + 0.5 * period, 1 + index] += step
        held[index] += step

        inside = (time > start + 0.1 * period) & (time < start + 0.9 * period)
        straight_drive = (state == "straight") != swap_drives
        table[inside, 3 + 2 * index + (0 if straight_drive else 1)] = VDD
        chop[index] = -chop[index]

        # the stimulus moves 0.7 of a period before the edge that samples it
        later = time >= first_edge + (number + 1 - 0.7) * period
        table[later, 7], table[later, 8] = schedule(number + 1)
    return table


def table_text(table):
    return "\n".join(" ".join(f"{value:.12e}" for value in row) for row in table) + "\n"


def write_run(folder, fast=None, narrow=None, fast_record=None, narrow_record=None):
    (folder / "record_fast.txt").write_text(record_text(FAST) if fast_record is None else fast_record)
    (folder / "record_narrow.txt").write_text(record_text(NARROW) if narrow_record is None else narrow_record)
    (folder / "w1_fast.txt").write_text(table_text(build_table(FAST)) if fast is None else fast)
    (folder / "w1_narrow.txt").write_text(table_text(build_table(NARROW)) if narrow is None else narrow)


def run(folder, capsys):
    assert mismatch_post.main(["--dir", str(folder)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("mode", ["fast", "narrow"])
def test_figures_of_both_paths(tmp_path, capsys, mode):
    write_run(tmp_path)
    figures = run(tmp_path, capsys)
    for name, path in (("a", PATH_A), ("b", PATH_B)):
        assert figures[f"gain_straight_{name}_{mode}"] == pytest.approx(path["straight"], rel=1e-4)
        assert figures[f"gain_crossed_{name}_{mode}"] == pytest.approx(path["crossed"], rel=1e-4)
        assert figures[f"gain_{name}_{mode}"] == pytest.approx((path["straight"] + path["crossed"]) / 2, rel=1e-4)
        assert figures[f"instant_{name}_{mode}_ps"] == pytest.approx(1e12 * path["instant"], abs=0.05)
        # each state's offset charge scales with its own gain, so the mean gain refers the mean offset
        assert figures[f"offset_{name}_{mode}_mv"] == pytest.approx(1e3 * path["offset"], rel=1e-3)
        assert figures[f"leak_{name}_{mode}_pct"] == pytest.approx(100 * path["leak"], rel=1e-3)
        assert figures[f"residual_{name}_{mode}_uv"] == pytest.approx(0.0, abs=0.01)
    assert figures[f"skew_{mode}_ps"] == pytest.approx(12.0, abs=0.1)
    assert figures[f"gain_mismatch_{mode}_pct"] == pytest.approx(100 * (0.1670 / 0.1655 - 1), rel=1e-3)


def test_estimates_follow_the_figures(tmp_path, capsys):
    write_run(tmp_path)
    figures = run(tmp_path, capsys)
    for mode in (FAST, NARROW):
        name = "fast" if mode is FAST else "narrow"
        expected = mismatch_post.image_estimate_db(0.1655, 130e-12, 0.1670, 142e-12, mode["tone"])
        assert figures[f"image_estimate_{name}_db"] == pytest.approx(expected, abs=0.01)
        assert figures[f"spur_estimate_{name}_dbfs"] == pytest.approx(20 * np.log10(np.hypot(0.6e-3, 0.3e-3) / 0.8),
                                                                      abs=0.01)
    # the narrow tone sits near half the fast one, so the skew counts for less there
    assert figures["image_estimate_narrow_db"] > figures["image_estimate_fast_db"]


def test_paths_found_from_their_drives_in_either_parity(tmp_path, capsys):
    write_run(tmp_path, fast=table_text(build_table(a_period_parity=1, first_chop=-1.0)))
    figures = run(tmp_path, capsys)
    assert figures["gain_a_fast"] == pytest.approx(0.1655, rel=1e-4)
    assert figures["gain_b_fast"] == pytest.approx(0.1670, rel=1e-4)
    assert figures["instant_a_fast_ps"] == pytest.approx(130.0, abs=0.05)
    assert figures["instant_b_fast_ps"] == pytest.approx(142.0, abs=0.05)


def test_early_sampling_reads_negative(tmp_path, capsys):
    early = dict(PATH_A, instant=-40e-12)
    write_run(tmp_path, fast=table_text(build_table(path_a=early)))
    figures = run(tmp_path, capsys)
    assert figures["instant_a_fast_ps"] == pytest.approx(-40.0, abs=0.05)
    assert figures["skew_fast_ps"] == pytest.approx(182.0, abs=0.1)


def test_swapped_chop_drives_fail(tmp_path):
    write_run(tmp_path, narrow=table_text(build_table(NARROW, swap_drives=True)))
    assert mismatch_post.main(["--dir", str(tmp_path)]) == 1


def test_image_of_a_gain_error():
    # 0.1% between the paths leaves an image 0.05% of the tone
    assert mismatch_post.image_estimate_db(1.0, 0.0, 1.001, 0.0, FAST["tone"]) == pytest.approx(66.03, abs=0.01)


def test_image_of_a_skew():
    # 5 ps at 20.357 MHz: pi f dt = 3.198e-4
    assert mismatch_post.image_estimate_db(1.0, 100e-12, 1.0, 105e-12, FAST["tone"]) == pytest.approx(69.90, abs=0.01)


@pytest.mark.parametrize("first, second", [((1.0, 0.0), (1.002, 3e-12)), ((1.002, 3e-12), (1.0, 0.0))])
def test_image_in_either_order(first, second):
    expected = -20 * np.log10(np.hypot(0.001, np.pi * FAST["tone"] * 3e-12))
    assert mismatch_post.image_estimate_db(*first, *second, FAST["tone"]) == pytest.approx(expected, abs=0.02)


def test_fit_recovers_unequal_chop_states():
    rng = np.random.default_rng(3)
    sign = np.tile([1.0, -1.0], 16)
    dc = np.concatenate([np.full(8, 0.4), np.full(8, -0.4), np.zeros(16)])
    sine = np.concatenate([np.zeros(16), rng.choice([-0.4, 0.4], 16)])
    gains = np.where(sign > 0, 0.17, 0.16)
    offsets = np.where(sign > 0, 1e-4, -3e-4)
    start = rng.normal(0.0, 0.03, 32)
    steps = sign * gains * (dc + 0.05 * sine) + offsets - 0.003 * start
    fit = mismatch_post.fit_path(start, steps, sign, dc, sine)
    assert fit["gain_straight"] == pytest.approx(0.17)
    assert fit["gain_crossed"] == pytest.approx(0.16)
    assert fit["sine_straight"] == pytest.approx(0.17 * 0.05)
    assert fit["sine_crossed"] == pytest.approx(0.16 * 0.05)
    assert fit["offset_straight"] == pytest.approx(1e-4)
    assert fit["offset_crossed"] == pytest.approx(-3e-4)
    assert fit["leak"] == pytest.approx(0.003)


def test_fit_needs_both_levels():
    sign = np.tile([1.0, -1.0], 8)
    with pytest.raises(RecordError):
        mismatch_post.fit_path(np.zeros(16), np.ones(16), sign, np.full(16, 0.4), np.zeros(16))


def test_missing_input_fails(tmp_path):
    assert mismatch_post.main(["--dir", str(tmp_path)]) == 1
    for name in ("w1_narrow.txt", "record_fast.txt"):
        write_run(tmp_path)
        os.remove(tmp_path / name)
        assert mismatch_post.main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("changes", [
    {"steps": None},
    {"hold_read": 0.3},
    {"vdd": "high"},
    {"steps": 200},
    {"first_step": 0},
])
def test_garbled_record_fails(tmp_path, changes):
    write_run(tmp_path, narrow_record=record_text(NARROW, **changes))
    assert mismatch_post.main(["--dir", str(tmp_path)]) == 1


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, fast="0 1 2 3\n1 2 3 4\n")
    assert mismatch_post.main(["--dir", str(tmp_path)]) == 1
    write_run(tmp_path, fast="")
    assert mismatch_post.main(["--dir", str(tmp_path)]) == 1
    table = build_table()
    table[500, 1] = np.nan
    write_run(tmp_path, fast=table_text(table))
    assert mismatch_post.main(["--dir", str(tmp_path)]) == 1
    table = build_table()
    table[[100, 101]] = table[[101, 100]]
    write_run(tmp_path, fast=table_text(table))
    assert mismatch_post.main(["--dir", str(tmp_path)]) == 1


def test_stuck_drive_fails(tmp_path):
    table = build_table()
    table[:, 4] = VDD
    write_run(tmp_path, fast=table_text(table))
    assert mismatch_post.main(["--dir", str(tmp_path)]) == 1
