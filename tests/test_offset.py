import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import offset_post  # noqa: E402
from tone import RecordError  # noqa: E402

A1 = 1 / 6
PERIOD = 12.5e-9


def held_values(offset, chopped, count=40, start=0.01):
    cycle = np.arange(count)
    return start + A1 * offset * cycle + chopped * (-1.0) ** cycle


@pytest.mark.parametrize("offset", [2e-3, -2e-3, 0.1e-3])
def test_ramp_gives_the_offset_with_its_sign(offset):
    assert offset_post.path_offset(held_values(offset, 5e-3), A1) == pytest.approx(offset, rel=1e-6)


def test_chopped_offset_alone_reads_zero():
    assert offset_post.path_offset(held_values(0.0, 8e-3), A1) == pytest.approx(0.0, abs=1e-9)


def test_spur_of_two_millivolts_per_path():
    # 2 mV in each path gives an fs/4 tone of 2.83 mV against 0.8 V full scale
    assert offset_post.spur_dbfs(2e-3, 2e-3, 0.8) == pytest.approx(-49.03, abs=0.01)


@pytest.mark.parametrize("first, second", [(2e-3, -0.5e-3), (-0.5e-3, 2e-3)])
def test_spur_takes_both_paths_in_either_order(first, second):
    assert offset_post.spur_dbfs(first, second, 0.8) == pytest.approx(20 * np.log10(np.hypot(2e-3, 0.5e-3) / 0.8))


def write_run(folder, offsets=(1e-3, -0.4e-3), record=None, rows=None):
    record = record if record is not None else (
        "fs_hz = 80e6\nfirst_edge_s = 0\nfirst_cycle = 10\ncycles = 80\na1 = 0.1666667\nfull_scale_v = 0.8\n")
    (folder / "record.txt").write_text(record)
    if rows is None:
        time = np.arange(0, 95 * PERIOD, PERIOD / 8)
        cycle = time / PERIOD
        # each path's value steps once per path cycle, at its own integration
        step_a = np.floor((cycle - 1) / 2)
        step_b = np.floor((cycle - 2) / 2)
        w1a = A1 * offsets[0] * step_a + 3e-3 * (-1.0) ** step_a
        w1b = A1 * offsets[1] * step_b - 2e-3 * (-1.0) ** step_b
        rows = "\n".join(f"{t:.6e} {a:.6e} {t:.6e} {b:.6e}" for t, a, b in zip(time, w1a, w1b)) + "\n"
    (folder / "w1.txt").write_text(rows)


def test_post_reads_both_paths(tmp_path, capsys):
    write_run(tmp_path)
    assert offset_post.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_a_mv"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["offset_b_mv"]) == pytest.approx(-0.4, abs=1e-3)


def test_post_fails_on_missing_or_garbled_input(tmp_path):
    assert offset_post.main(["--dir", str(tmp_path)]) == 1
    write_run(tmp_path, rows="0 1 0\n1 1 1\n")
    assert offset_post.main(["--dir", str(tmp_path)]) == 1
    write_run(tmp_path, record="fs_hz = 80e6\n")
    assert offset_post.main(["--dir", str(tmp_path)]) == 1


def test_short_record_fails():
    with pytest.raises(RecordError):
        offset_post.path_offset(np.zeros(4), A1)
