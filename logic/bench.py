#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "logic" / "sar_cal.sv"
BENCH = ROOT / "logic" / "sar_cal_tb.sv"
RESET = ROOT / "logic" / "sar_cal_reset_tb.sv"
DEFAULT_FOLDER = ROOT / "build" / "logic_bench"
SHOWN_FAILURES = 20

CHECK_LINE = re.compile(r"^check (\w+): (\d+) runs, (\d+) failed$")
NEVER_RUN = re.compile(r"^FAIL \w+: never evaluated$")


class BenchError(Exception):
    pass


def count(text, name, source):
    """The one value printed as 'name = N', a whole number."""
    values = [line.split("=", 1)[1].strip() for line in text.splitlines()
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if not values:
        raise BenchError(f"{source} printed no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{source} printed {name} {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{source} printed '{name} = {values[0]}', which is not a count")
    return int(values[0])


def finished(text, marker, after, source):
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(marker) != 1:
        raise BenchError(f"{source} ended early: '{marker}' printed {lines.count(marker)} times")
    if lines.index(marker) < after:
        raise BenchError(f"{source} printed '{marker}' before its figures")


def figure_line(text, name):
    return next(number for number, line in enumerate(text.splitlines())
                if line.split("=", 1)[0].strip() == name)


def read_bench(text, source="logic_bench"):
    failures = count(text, "failures", source)
    finished(text, "end of logic_bench", figure_line(text, "failures"), source)

    checks = []
    for line in text.splitlines():
        if line.startswith("check "):
            found = CHECK_LINE.match(line.strip())
            if not found:
                raise BenchError(f"{source} printed a check line that cannot be read: {line.strip()}")
            checks.append((found.group(1), int(found.group(2)), int(found.group(3))))
    if not checks:
        raise BenchError(f"{source} printed no check lines")
    names = [name for name, _, _ in checks]
    if len(set(names)) != len(names):
        raise BenchError(f"{source} printed a check twice")

    # every failure has its own line, and the total is the sum of the checks
    never_run = sum(1 for line in text.splitlines() if NEVER_RUN.match(line.strip()))
    failed_lines = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    counted = sum(failed for _, _, failed in checks) + never_run
    if counted != failures or failed_lines != failures:
        raise BenchError(f"{source} printed failures = {failures}, but its checks count {counted} "
                         f"and it printed {failed_lines} FAIL lines")
    return {"failures": failures, "checks": sum(runs for _, runs, _ in checks)}


def read_reset(text, source="logic_reset"):
    unknown = count(text, "unknown_outputs", source)
    checked = count(text, "reset_bits_checked", source)
    expected = count(text, "reset_bits_expected", source)
    finished(text, "end of logic_reset", figure_line(text, "unknown_outputs"), source)
    if expected == 0 or checked != expected:
        raise BenchError(f"{source} checked {checked} output bits of {expected}")
    if unknown > checked:
        raise BenchError(f"{source} counted {unknown} unknown bits in {checked}")
    reported = sum(1 for line in text.splitlines() if line.startswith("UNKNOWN "))
    if (reported == 0) != (unknown == 0) or reported > unknown:
        raise BenchError(f"{source} counted {unknown} unknown bits and printed {reported}")
    return {"unknown_outputs": unknown, "reset_bits": checked}


def simulate(folder, name, bench, design=DESIGN):
    folder = Path(folder).resolve()
    image = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(design), str(bench)],
                           capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"{name} did not compile: {built.stderr.strip()[-1000:]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name} simulation failed with exit code {run.returncode}: {run.stderr.strip()[-1000:]}")
    return run.stdout


def main(argv):
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    elif len(argv) > 1:
        folder = Path(argv[1])
    else:
        folder = DEFAULT_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench_text = simulate(folder, "logic_bench", BENCH)
        bench = read_bench(bench_text)
        reset = read_reset(simulate(folder, "logic_reset", RESET))
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1

    for line in [line for line in bench_text.splitlines() if line.startswith("FAIL ")][:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_bits = {reset['reset_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
