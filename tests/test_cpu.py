import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cpu_monitor  # noqa: E402
import cpu_table  # noqa: E402

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")


# known answers

def test_busy_child_is_counted(tmp_path):
    record = tmp_path / "cpu.csv"
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 1.5:\n    pass\n"
    status = cpu_monitor.main(["--out", str(record), "--interval", "0.1", "--", sys.executable, "-c", burn])
    assert status == 0
    rows, total, wall = cpu_table.read_rows(str(record))
    assert wall >= total * 0.9
    assert total == pytest.approx(1.5, abs=0.3)
    assert sum(seconds for _, _, seconds in rows) == pytest.approx(1.5, abs=0.3)


def test_exit_status_is_passed_on(tmp_path):
    status = cpu_monitor.main(["--out", str(tmp_path / "cpu.csv"), "--", sys.executable, "-c", "raise SystemExit(3)"])
    assert status == 3


def test_runs_are_named_by_configuration_and_bench():
    assert cpu_table.label("/p/build/signoff/habra/spec/modulator_fast/typ", "ngspice") == "habra: modulator_fast"
    assert cpu_table.label("/p/build/signoff/resonator1/spec/core_stability/slow_cold_bcs", "ngspice") == "resonator1: core_stability"
    assert cpu_table.label("/p", "xschem") == "xschem"


def test_benches_add_up_largest_first():
    rows = [("/b/habra/spec/stability/typ", "ngspice", 30.0),
            ("/b/habra/spec/modulator_fast/typ", "ngspice", 600.0),
            ("/b/habra/spec/modulator_fast/slow_cold", "ngspice", 700.0),
            ("/b/habra/spec/stability/fast_hot", "ngspice", 40.0)]
    assert cpu_table.summarize(rows) == [("habra: modulator_fast", 1300.0, 2), ("habra: stability", 70.0, 2)]
    assert cpu_table.summarize(list(reversed(rows))) == [("habra: modulator_fast", 1300.0, 2), ("habra: stability", 70.0, 2)]


# missing and garbled input

def write(path, text):
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("text", [
    "",
    "folder,program\n",
    "folder,program,cpu_s\n/a,ngspice,1.0\n",
    "folder,program,cpu_s\n/a,ngspice,fast\n,total,1\n,wall,1\n",
    "folder,program,cpu_s\n/a,ngspice,1.0\n,total,1\n",
    "folder,program,cpu_s\n/a,ngspice\n,total,1\n,wall,1\n",
    "folder,program,cpu_s\n/a,ngspice,-1\n,total,1\n,wall,1\n",
])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(cpu_table.TableError):
        cpu_table.read_rows(write(tmp_path / "cpu.csv", text))


def test_missing_record_fails_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "cpu_table.py"), str(tmp_path / "none.csv")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_run_folder_without_a_bench_fails():
    with pytest.raises(cpu_table.TableError):
        cpu_table.label("spec", "ngspice")
