import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "logic"))

import bench  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def test_bench_figures_from_known_log():
    figures = bench.read_bench(text("logic_bench_known.txt"))
    assert figures == {"failures": 3, "checks": 17}


def test_check_never_evaluated_counts_as_failure():
    assert bench.read_bench(text("logic_bench_never_run.txt"))["failures"] == 2


@pytest.mark.parametrize("name", ["logic_bench_no_figure.txt", "logic_bench_garbled.txt", "logic_bench_garbled_check.txt",
                                  "logic_bench_early.txt", "logic_bench_inconsistent.txt", "logic_bench_twice.txt"])
def test_bad_bench_log_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_bench(text(name))


def test_reset_figures_from_known_log():
    assert bench.read_reset(text("logic_reset_known.txt")) == {"unknown_outputs": 5, "reset_bits": 700}


@pytest.mark.parametrize("name", ["logic_reset_no_figure.txt", "logic_reset_garbled.txt", "logic_reset_short.txt",
                                  "logic_reset_early.txt", "logic_reset_unreported.txt"])
def test_bad_reset_log_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_reset(text(name))


def test_figures_are_not_swapped():
    log = text("logic_bench_known.txt") + text("logic_reset_known.txt")
    assert bench.read_bench(log)["failures"] == 3
    assert bench.read_reset(log)["unknown_outputs"] == 5


def test_compile_error_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="did not compile"):
        bench.simulate(tmp_path, "broken", CASES / "logic_broken.sv")


def test_simulation_error_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="exit code"):
        bench.simulate(tmp_path, "fatal", CASES / "logic_fatal.sv")


def test_early_finish_fails(tmp_path):
    output = bench.simulate(tmp_path, "early", CASES / "logic_early.sv")
    with pytest.raises(bench.BenchError, match="ended early"):
        bench.read_bench(output)


def test_command_prints_both_figures(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "logic" / "bench.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr[-2000:]
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"failures", "checks", "unknown_outputs", "reset_bits"}
    assert all(value.isdigit() for value in lines.values())
    assert int(lines["checks"]) > 1000 and int(lines["reset_bits"]) > 1000
    assert (tmp_path / "logic_bench.log").is_file() and (tmp_path / "logic_reset.log").is_file()
