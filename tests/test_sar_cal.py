import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_synthesises_without_latches():
    result = subprocess.run(["yosys", "-p", f"read_slang {ROOT / 'logic/sar_cal.sv'}; synth -top sar_cal; stat"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    statistics = result.stdout.split("Printing statistics")[-1]
    cells = re.search(r"^\s+(\d+) cells$", statistics, re.MULTILINE)
    assert cells and int(cells.group(1)) > 50
    assert "$_DLATCH" not in statistics
    assert re.search(r"\$_DFF", statistics)
